"""Tests of the static timing of the routed block every_cell"""

import importlib.util
import json
import re
import shutil
import subprocess
import time
from pathlib import Path

import pytest

from glideramp.views.libread import parse_liberty, table_values

ROOT = Path(__file__).resolve().parent.parent
SOURCE = ROOT / "blocks" / "every_cell"
BLOCK = ROOT / "build" / "block"
# make block writes the SPEF that these tests time, through the fixture block
SPEF = BLOCK / "every_cell.spef"
FAULT = ROOT / "tests" / "faults" / "y_clear_arc.patch"
SLEW_SHARE = 0.8


def first_ramp(corner):
    """The corner's shortest ramp, as sta.tcl takes it: the first transition of its Liberty file over 0.8."""
    text = (ROOT / "lib" / f"glideramp_{corner}.lib").read_text()
    first = min(float(value) for value in re.search(r'index_1 \("([^"]+)"\)', text).group(1).split(","))
    return f"{first / SLEW_SHARE:g}"


CASES = tuple(f"{corner}_{ramp}ns" for corner in ("tt", "ss") for ramp in ("2.5", first_ramp(corner)))
DRIVER, RECEIVER, NET = "stage0_a", "stage1_carry", "a1"
TIMEOUT = 600


def load_report_module():
    spec = importlib.util.spec_from_file_location("sta_report", SOURCE / "sta_report.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


sta_report = load_report_module()


@pytest.fixture(scope="module", autouse=True)
def routed(block):
    """The routed block of make block, whose SPEF these tests time."""
    return block


def copy_tree(folder):
    """The files that the timing run reads, in a folder of their own."""
    if not SPEF.is_file():
        pytest.fail(f"no {SPEF.relative_to(ROOT)}: run make block before tests/test_sta.py")
    if shutil.which("sta") is None:
        pytest.fail("OpenSTA (sta) is not on PATH")
    for name in ("sta.tcl", "sta_report.py", "every_cell.v"):
        (folder / "blocks" / "every_cell").mkdir(parents=True, exist_ok=True)
        shutil.copy(SOURCE / name, folder / "blocks" / "every_cell" / name)
    (folder / "lib").mkdir()
    for corner in ("tt", "ss"):
        shutil.copy(ROOT / "lib" / f"glideramp_{corner}.lib", folder / "lib")
    (folder / "build" / "block").mkdir(parents=True)
    shutil.copy(SPEF, folder / "build" / "block")
    return folder


def run_sta(folder):
    """Run sta.tcl in a copied tree; the OpenSTA run and its exit code."""
    start = time.time()
    try:
        run = subprocess.run(["sta", "-no_init", "-exit", "blocks/every_cell/sta.tcl"], cwd=folder,
                             capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        pytest.fail(f"OpenSTA took over {TIMEOUT} s")
    for line in run.stdout.splitlines():
        if line.startswith(("== ", "linked ", "wrote ")):
            print(" ", line)
    print(f"OpenSTA exited {run.returncode} in {time.time() - start:.1f} s")
    return run


def timed(folder):
    """Time a copied tree and read its report."""
    run = run_sta(folder)
    if run.returncode != 0:
        print(run.stdout[-4000:], run.stderr[-4000:], sep="\n")
    assert run.returncode == 0, f"OpenSTA exited {run.returncode}"
    report = folder / "build" / "block" / "sta.rpt"
    assert sta_report.main([str(folder / "build" / "block" / "sta"), "-o", str(report)]) == 0
    return sta_report.read_report_file(report)


@pytest.fixture(scope="session")
def product(tmp_path_factory):
    print("time the block with the committed Liberty")
    folder = copy_tree(tmp_path_factory.mktemp("product"))
    return folder, timed(folder)


@pytest.fixture(scope="session")
def faulted(tmp_path_factory):
    print(f"time the block with {FAULT.relative_to(ROOT)} applied")
    folder = copy_tree(tmp_path_factory.mktemp("faulted"))
    patched = subprocess.run(["patch", "-p1", "-i", str(FAULT)], cwd=folder, capture_output=True, text=True)
    print(patched.stdout.strip())
    assert patched.returncode == 0, f"the fault does not apply: {patched.stdout}{patched.stderr}"
    return folder, timed(folder)


# read the Liberty tables
def library(folder, corner):
    return parse_liberty((folder / "lib" / f"glideramp_{corner}.lib").read_text())


def single(groups, what):
    assert len(groups) == 1, f"{len(groups)} groups for {what}"
    return groups[0]


def pin(library_group, cell, name):
    return single(single(library_group.find("cell", cell), cell).find("pin", name), f"{cell}/{name}")


def table(library_group, pin_group, kind, timing_type=None):
    """Axes and values of the one table of a kind among the arcs of a pin."""
    arcs = [arc for arc in pin_group.find("timing") if arc.find(kind)
            and timing_type in (None, arc.attributes.get("timing_type"))]
    group = single(single(arcs, f"{kind} arc").find(kind), kind)
    template = single(library_group.find("lu_table_template", group.arguments[0]), group.arguments[0])
    axes = [[float(value) for value in template.attributes[key][0][0].split(",")]
            for key in ("index_1", "index_2") if key in template.attributes]
    return axes, table_values(group)


def segment(axis, value):
    i = 0
    while i < len(axis) - 2 and value > axis[i + 1]:
        i += 1
    return i, (value - axis[i]) / (axis[i + 1] - axis[i])


def lookup(found, x, y=None):
    """A table at a point, bilinear inside and extended linearly beyond the axes, as OpenSTA reads it."""
    axes, rows = found
    i, u = segment(axes[0], x)
    if len(axes) == 1:
        return (1 - u) * rows[0][i] + u * rows[0][i + 1]
    j, v = segment(axes[1], y)
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


# read a net of the SPEF
def spef_net(text, net):
    """Total capacitance in pF of a net and its input pins as (instance, pin, cell)."""
    names = dict(re.findall(r"^(\*\d+) (\S+)$", text.split("*D_NET")[0], re.MULTILINE))
    codes = {name: code for code, name in names.items()}
    found = re.search(rf"^\*D_NET {re.escape(codes[net])} (\S+)\n\*CONN\n(.*?)^\*CAP", text, re.MULTILINE | re.DOTALL)
    assert found, f"no net {net} in the SPEF"
    loads = []
    for code, pin_name, cell in re.findall(r"^\*I (\*\d+):(\S+) I \*D (\S+)$", found.group(2), re.MULTILINE):
        loads.append((names[code], pin_name, cell))
    return float(found.group(1)), loads


def stage_load(folder, library_group, edge):
    """What the driver's Y sees when it rises or falls: the net and the rise or fall capacitance of its loads."""
    wire, loads = spef_net((folder / "build" / "block" / "every_cell.spef").read_text(), NET)
    pins = sum(float(pin(library_group, cell, name).attributes[f"{edge}_capacitance"]) for _, name, cell in loads)
    return wire + pins, loads


def hold_by_hand(folder, case):
    """The hold slack from stage0_a/Y to stage1_carry/A, from the Liberty tables alone."""
    corner = library(folder, case.corner)
    slew, ramp = case.slew, case.ramp

    # the driver, a pfal_buf on PC1, lets Y fall when PC1 falls, through its combinational arc
    load, loads = stage_load(folder, corner, "fall")
    fall = lookup(table(corner, pin(corner, "pfal_buf", "Y"), "cell_fall", "combinational"), slew, load)

    # the receiver, a pfal_and2 on PC2, holds A from the PC2 rise that took it; A falls, so the fall_constraint
    receiver = single([cell for instance, name, cell in loads if instance == RECEIVER and name == "A"], RECEIVER)
    hold = lookup(table(corner, pin(corner, receiver, "A"), "fall_constraint", "hold_rising"), slew)

    # PC1 falls through 50 % at 2.5 ramps and PC2 rises through it at 1.5 ramps, one ramp before
    offset = (1 + 1.5) * ramp - (2 - 0.5) * ramp

    expected = offset + fall - hold
    print(f"{case.name}: ramp {ramp} ns, slew {slew} ns, load {load * 1e3:.3f} fF")
    print(f"  offset {offset:.4f} + fall {fall:.4f} - hold {hold:.4f} = {expected:.4f} ns, "
          f"report {case.checks['stage_hold'].slack:.3f} ns")
    return expected


def assert_hold_matches(case, expected):
    check = case.checks["stage_hold"]
    assert (check.driver, check.endpoint) == (f"{DRIVER}/Y", f"{RECEIVER}/A")
    assert abs(check.slack - expected) <= 0.05 * abs(expected), (
        f"hold slack {check.slack:.3f} ns of {case.name} differs from the hand calculation {expected:.3f} ns by over 5 %")


@pytest.mark.parametrize("name", CASES)
def test_hold_slack_equals_the_hand_calculation(product, name):
    folder, cases = product
    assert_hold_matches(cases[name], hold_by_hand(folder, cases[name]))


@pytest.mark.parametrize("name", CASES)
def test_stage_delays_equal_the_tables(product, name):
    folder, cases = product
    case = cases[name]
    corner = library(folder, case.corner)
    output = pin(corner, "pfal_buf", "Y")
    # the rising arc reads the clock's transition, the fall the slew at the PC pin, which the PC net's
    # resistance makes a little slower than the port's
    wanted = {}
    for edge, kind, slew in (("rise", "cell_rise", case.slew), ("fall", "cell_fall", case.pin_slew)):
        load, _ = stage_load(folder, corner, edge)
        wanted[edge] = lookup(table(corner, output, kind), slew, load)
    print(f"{name}: {case.stage} PC->Y rise {case.rise:.3f} fall {case.fall:.3f} at a pin slew of "
          f"{case.pin_slew:.3f} ns, tables {wanted['rise']:.4f} and {wanted['fall']:.4f} ns")
    assert case.slew <= case.pin_slew <= 1.05 * case.slew
    assert case.stage == DRIVER
    assert case.rise == pytest.approx(wanted["rise"], rel=0.01, abs=0.001)
    assert case.fall == pytest.approx(wanted["fall"], rel=0.01, abs=0.001)


def test_hold_pairs_each_fall_with_the_rise_before_it(product):
    _, cases = product
    assert tuple(cases) == CASES
    for case in cases.values():
        for name in ("hold", "stage_hold"):
            check = case.checks[name]
            launch, capture = int(check.launch[0][2:]), int(check.capture[0][2:])
            print(f"{case.name} {name}: {check.launch} -> {check.capture}, slack {check.slack:.3f} ns")
            assert check.launch[1] == "fall" and check.capture[1] == "rise"
            assert capture == launch % 4 + 1
            assert 0 < check.slack < 2 * case.ramp
        assert case.disabled == ["none"]
        assert min(case.checks["setup"].slack, case.checks["hold"].slack) > 0


def test_fault_y_clear_arc(product, faulted):
    case, clean = faulted[1]["tt_2.5ns"], product[1]["tt_2.5ns"]
    expected = hold_by_hand(product[0], case)
    with pytest.raises(AssertionError, match="differs from the hand calculation") as caught:
        assert_hold_matches(case, expected)
    print("caught:", caught.value)

    # the hold now reads against the rise of PC2 one cycle later
    shift = case.checks["stage_hold"].slack - clean.checks["stage_hold"].slack
    print(f"hold slack {clean.checks['stage_hold'].slack:.3f} -> {case.checks['stage_hold'].slack:.3f} ns, "
          f"disabled {case.disabled[:2]} ...")
    assert case.checks["stage_hold"].launch == ("PC1", "rise")
    assert 1.8 * case.ramp < shift < 2.2 * case.ramp
    assert any(edge.startswith(f"{DRIVER} PC->Y ") for edge in case.disabled)


def test_committed_report_parses():
    path = SOURCE / "sta.rpt"
    cases = sta_report.read_report_file(path)
    print(f"{path.relative_to(ROOT)}: {', '.join(cases)}")
    assert tuple(cases) == CASES


@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace(text.splitlines()[0], "# a report"), "generated-by"),
    (lambda text: re.sub(r"^hold .*\n", "", text, count=1, flags=re.MULTILINE), "lacks hold"),
    (lambda text: re.sub(r"^(stage_hold) \S+", r"\1 3.4x1", text, count=1, flags=re.MULTILINE), "unparsed"),
    (lambda text: re.sub(r"^(arc .* fall) \S+", r"\1 fast", text, count=1, flags=re.MULTILINE), "unparsed"),
    (lambda text: re.sub(r"^(arc .*\n)", r"\1\1", text, count=1, flags=re.MULTILINE), "second arc"),
    (lambda text: re.sub(r"^disabled none\n", "", text, count=1, flags=re.MULTILINE), "lacks disabled"),
    (lambda text: re.sub(r"^(case \S+ corner \S+ ramp) \S+", r"\1 2.5", text, count=1, flags=re.MULTILINE),
     "before any case"),
    (lambda text: text.splitlines()[0] + "\n", "no case"),
])
def test_parser_refuses_a_garbled_report(change, says):
    text = (SOURCE / "sta.rpt").read_text()
    garbled = change(text)
    assert garbled != text
    with pytest.raises(sta_report.ReportError, match=says) as caught:
        sta_report.read_report(garbled)
    print("refused:", caught.value)


def test_parser_refuses_a_missing_report(tmp_path):
    with pytest.raises(sta_report.ReportError, match="make sta") as caught:
        sta_report.read_report_file(tmp_path / "sta.rpt")
    print("refused:", caught.value)


@pytest.mark.parametrize("spoil, says", [
    (lambda folder: (folder / "tt_2.5ns.hold.json").unlink(), "no .*tt_2.5ns.hold.json"),
    (lambda folder: (folder / f"{CASES[3]}.setup.json").write_text('{"checks": [{"slack": 1}]}'), "garbled"),
    (lambda folder: (folder / f"{CASES[1]}.stage_hold.json").write_text('{"checks": []}'), "no path"),
    (lambda folder: (folder / "ss_2.5ns.dcalc.txt").write_text(
        (folder / "ss_2.5ns.dcalc.txt").read_text().replace("PC v -> Y v", "")), "lacks a PC to Y fall"),
    (lambda folder: (folder / "tt_2.5ns.disabled.txt").write_text("stage0_a PC Y\n"), "unparsed disabled"),
    (lambda folder: (folder / "cases.txt").write_text("tt_2.5ns tt 2.500\n"), "unparsed case"),
])
def test_writer_refuses_a_spoilt_run(product, tmp_path, spoil, says):
    folder = tmp_path / "sta"
    shutil.copytree(product[0] / "build" / "block" / "sta", folder)
    spoil(folder)
    with pytest.raises(sta_report.ReportError, match=says) as caught:
        sta_report.collect(folder)
    print("refused:", caught.value)
    assert sta_report.main([str(folder), "-o", str(tmp_path / "sta.rpt")]) == 1
    assert not (tmp_path / "sta.rpt").exists()


@pytest.mark.parametrize("corners, says", [(("tt", "ss"), "does not link"), (("ss",), "pfal_pcstrap is not in")])
def test_sta_refuses_a_cell_without_liberty(tmp_path, corners, says):
    folder = copy_tree(tmp_path)
    for corner in corners:
        path = folder / "lib" / f"glideramp_{corner}.lib"
        text = path.read_text()
        path.write_text(text[:text.index("  cell (pfal_pcstrap)")] + "}\n")
    run = run_sta(folder)
    print(run.stderr.strip()[-300:] or run.stdout.strip()[-300:])
    assert run.returncode != 0 and says in run.stdout + run.stderr


def test_sta_refuses_a_missing_spef(tmp_path):
    folder = copy_tree(tmp_path)
    (folder / "build" / "block" / "every_cell.spef").unlink()
    run = run_sta(folder)
    assert run.returncode != 0 and "run make block first" in run.stdout + run.stderr


@pytest.mark.parametrize("arrival, required", [(1.25, 3.5), (3.5, 1.25)])
def test_checks_read_arrival_and_required(tmp_path, arrival, required):
    # unequal times in both orders, so that a parser that swaps them or reads one twice fails
    check = {"slack": (required - arrival) * 1e-9, "source_clock": "PC1", "source_clock_edge": "rise",
             "target_clock": "PC2", "target_clock_edge": "rise", "data_arrival_time": arrival * 1e-9,
             "required_time": required * 1e-9, "startpoint": "stage0_a/PC", "endpoint": "stage1_carry/A",
             "source_path": [{"pin": "stage0_a/PC"}, {"pin": "stage0_a/Y"}, {"pin": "stage1_carry/A"}]}
    path = tmp_path / "made_up.setup.json"
    path.write_text(json.dumps({"checks": [check]}))
    found = sta_report.read_checks(path)[0]
    print(found)
    assert (found.arrival, found.required) == pytest.approx((arrival, required))
    assert found.driver == "stage0_a/Y" and found.endpoint == "stage1_carry/A"
    line = found.line("setup")
    again = sta_report.CHECK.match(line)
    assert again and (float(again.group(7)), float(again.group(8))) == (arrival, required)


def test_slack_is_the_gap_between_arrival_and_required(product):
    # setup slack is the required time less the arrival, hold slack the arrival less the required time
    _, cases = product
    for name, case in cases.items():
        for kind, check in case.checks.items():
            gap = check.required - check.arrival if kind.endswith("setup") else check.arrival - check.required
            print(f"{name} {kind}: slack {check.slack:.3f}, arrival {check.arrival:.2f}, required {check.required:.2f}")
            assert check.slack == pytest.approx(gap, abs=0.011)
