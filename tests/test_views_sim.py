"""Simulation and elaboration of the Verilog views"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
FAULTS = Path(__file__).resolve().parent / "faults"
BLOCK = ROOT / "blocks" / "every_cell"
BAD_PAIR = CASES / "views_bad_pair_tb.v"
AND2 = ROOT / "verilog" / "pfal_and2.v"
LIBERTY = ROOT / "lib" / "glideramp_tt.lib"
BAD_CYCLES = ("A 0 A_N 0, B 1", "A 1 A_N 1, B 1", "A 1, B 0 B_N 0")


def need_tools(*names):
    for name in names:
        assert shutil.which(name), f"{name} is not on PATH"


def run_script(name):
    script = BLOCK / name
    assert script.is_file(), f"{script} not found"
    print(f"run {script.relative_to(ROOT)}")
    result = subprocess.run(["sh", str(script)], cwd=ROOT, capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(" ", line)
    if result.returncode != 0:
        print(result.stderr[-4000:])
    assert result.returncode == 0, f"{name} exited {result.returncode}"
    return result.stdout


def run_bad_pair(model, folder):
    """Compile the bad-pair bench on one pfal_and2 model and run it."""
    assert BAD_PAIR.is_file(), f"{BAD_PAIR} not found"
    assert model.is_file(), f"{model} not found"
    image = folder / "views_bad_pair.vvp"
    print(f"compile {BAD_PAIR.name} on {model}")
    compiled = subprocess.run(["iverilog", "-g2012", "-DUSE_POWER_PINS", "-o", str(image), str(BAD_PAIR), str(model)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, f"iverilog exited {compiled.returncode}: {compiled.stdout}{compiled.stderr}"
    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    for line in (result.stdout + result.stderr).splitlines():
        print(" ", line)
    return result


def copy_writer(folder):
    """The files that python3 -m glideramp.views.verilog reads, in a folder of their own."""
    for name in ("glideramp", "rules", "cells"):
        assert (ROOT / name).is_dir(), f"{ROOT / name} not found"
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    assert LIBERTY.is_file(), f"{LIBERTY} not found"
    (folder / "lib").mkdir()
    shutil.copy(LIBERTY, folder / "lib")


def write_model(folder, output):
    environment = dict(os.environ, PYTHONPATH=str(folder))

    # make sure that the copy, not an installed glideramp, is the one imported
    found = subprocess.run([sys.executable, "-c", "import glideramp.views.verilog; print(glideramp.views.verilog.__file__)"],
                           cwd=folder, env=environment, capture_output=True, text=True)
    assert found.returncode == 0, found.stderr
    assert Path(found.stdout.strip()).resolve() == (folder / "glideramp" / "views" / "verilog.py").resolve(), found.stdout

    # write pfal_and2 from the copy
    result = subprocess.run([sys.executable, "-m", "glideramp.views.verilog", "cells/pfal_and2.toml",
                             "--liberty", "lib/glideramp_tt.lib", "-o", str(output)],
                            cwd=folder, env=environment, capture_output=True, text=True)
    print(f"  {result.stdout.strip()} {result.stderr.strip()}")
    assert result.returncode == 0, f"glideramp.views.verilog exited {result.returncode}: {result.stderr}"
    return output.read_text()


def test_block_on_icarus():
    need_tools("sh", "iverilog", "vvp")
    output = run_script("icarus.sh")
    passes = re.findall(r"^PASS (\d+) checks$", output, re.MULTILINE)
    assert len(passes) == 2 and passes[0] == passes[1], "expected a PASS line from each of the two runs"
    assert "FAIL" not in output
    assert output.splitlines()[-1] == "icarus: every_cell PASS with and without specify"


def test_block_on_yosys():
    need_tools("sh", "yosys")
    output = run_script("yosys_check.sh")
    assert output.splitlines()[-1] == "yosys: every_cell PASS, no black box and no unknown port"

    # compare the counts of stat with the instances of the netlist
    netlist = (BLOCK / "every_cell.v").read_text()
    wanted = {}
    for master in re.findall(r"^\s*(pfal_\w+)\s+\w+\s*\(", netlist, re.MULTILINE):
        wanted[master] = wanted.get(master, 0) + 1
    section = output.split("=== every_cell ===", 1)
    assert len(section) == 2, "stat printed no every_cell"
    body = section[1].split("===", 1)[0]
    counted = {name: int(count) for count, name in re.findall(r"^\s+(\d+)\s+(pfal_\w+)$", body, re.MULTILINE)}
    print(f"netlist {wanted}, stat {counted}")
    assert counted == wanted
    assert re.search(rf"^\s+{sum(wanted.values())} submodules$", body, re.MULTILINE)


def test_bad_pair_gives_x(tmp_path):
    need_tools("iverilog", "vvp")
    result = run_bad_pair(AND2, tmp_path)
    assert result.returncode == 0, f"vvp exited {result.returncode}"
    assert "PASS 24 checks" in result.stdout
    for cycle in BAD_CYCLES:
        assert f"  {cycle} after PC rises: Y Y_N = xx" in result.stdout
        assert f"  {cycle} after PC falls: Y Y_N = 00" in result.stdout
    assert "  A 1 B 1 after PC rises: Y Y_N = 10" in result.stdout


def test_fault_model_ignores_complement(tmp_path):
    need_tools("patch", "iverilog", "vvp")
    fault = FAULTS / "model_ignores_complement.patch"
    assert fault.is_file(), f"{fault} not found"
    assert fault.read_text().startswith("Deliberate test bug:")

    # write the model from an unchanged copy, then from a patched one
    models = {}
    for name in ("product", "fault"):
        folder = tmp_path / name
        copy_writer(folder)
        if name == "fault":
            print(f"apply {fault.name}")
            applied = subprocess.run(["patch", "-p1", "-i", str(fault)], cwd=folder, capture_output=True, text=True)
            assert applied.returncode == 0, f"patch exited {applied.returncode}: {applied.stdout}{applied.stderr}"
        print(f"write the {name} model of pfal_and2")
        models[name] = tmp_path / f"pfal_and2_{name}.v"
        text = write_model(folder, models[name])
        assert ("(A ^ A_N) & (B ^ B_N)" in text) == (name == "product")

    # pass the bench on the product and fail it on the fault
    product = run_bad_pair(models["product"], tmp_path)
    assert product.returncode == 0, f"the product model fails the bench: vvp exited {product.returncode}"
    assert "PASS 24 checks" in product.stdout
    fault_run = run_bad_pair(models["fault"], tmp_path)
    assert fault_run.returncode != 0, "the bench passes on the model that ignores the complement rails"
    assert "FAIL 6 of 24 checks" in fault_run.stdout + fault_run.stderr
    for cycle in BAD_CYCLES:
        assert f"FAIL {cycle} after PC rises" in fault_run.stdout
