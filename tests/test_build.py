"""GDS build command tests"""

import subprocess
import sys

from glideramp import build, library
from glideramp.library import ROOT


def test_unknown_cell_fails_in_one_line(tmp_path):
    result = subprocess.run([sys.executable, "-m", "glideramp.build", "nosuch", "--to", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    print(f"exit {result.returncode}, stderr {result.stderr!r}")
    assert result.returncode == 1
    assert "Traceback" not in result.stderr + result.stdout
    lines = result.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("build: ")
    assert "no cell nosuch" in lines[0] and "there is no cells/nosuch.toml" in lines[0]
    assert not list(tmp_path.iterdir())


def test_no_cell_specs_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(library, "gate_specs", lambda root=ROOT: [])
    assert build.main(["--to", str(tmp_path)]) == 1
    error = capsys.readouterr().err
    print(error.strip())
    assert error.startswith("build: no cell specs")
