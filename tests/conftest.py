"""Fixtures shared by the test files"""

import fcntl
import os
import re
import subprocess
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PROGRESS = re.compile(r"^(==|die |routing:|total run|  followpins|  straps|  pfal|  strap|merge |wrote )")


@pytest.fixture(scope="session")
def block():
    """The output of make block, which routes blocks/every_cell and writes its database, DEF, GDS and SPEF.

    Under pytest-xdist every worker that needs the block asks for it, so a lock lets the first route it and the
    others of the same test run read what it printed.
    """
    folder = ROOT / "build"
    folder.mkdir(exist_ok=True)
    run_id = os.environ.get("PYTEST_XDIST_TESTRUNUID")
    marker = folder / "block.made"
    with open(folder / "block.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if run_id and marker.is_file():
            made_by, _, printed = marker.read_text().partition("\n")
            if made_by == run_id:
                print("make block ran earlier in this test run")
                return printed
        marker.unlink(missing_ok=True)
        start = time.time()
        print("run make block")
        run = subprocess.run(["make", "block"], cwd=ROOT, capture_output=True, text=True)
        for line in run.stdout.splitlines():
            if PROGRESS.match(line):
                print(" ", line)
        if run.returncode != 0:
            print(run.stdout[-4000:], run.stderr[-4000:], sep="\n")
        assert run.returncode == 0, f"make block exited {run.returncode}"
        print(f"make block in {time.time() - start:.1f} s")
        if run_id:
            marker.write_text(f"{run_id}\n{run.stdout}")
        return run.stdout
