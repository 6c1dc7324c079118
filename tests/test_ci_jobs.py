import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "jobs"


def jobs(meminfo, cores):
    return subprocess.run(["sh", str(ROOT / ".ci" / "jobs"), str(CASES / meminfo), str(cores)],
                          capture_output=True, text=True)


@pytest.mark.parametrize("meminfo, cores, expected", [
    ("meminfo_13g.txt", 8, 5),
    ("meminfo_13g.txt", 2, 2),
    ("meminfo_22g.txt", 8, 8),
    ("meminfo_250g.txt", 8, 8),
    ("meminfo_1g.txt", 8, 1),
])
def test_jobs_from_memory_and_cores(meminfo, cores, expected):
    done = jobs(meminfo, cores)
    assert done.returncode == 0, done.stderr
    assert int(done.stdout) == expected


@pytest.mark.parametrize("meminfo, cores", [
    ("meminfo_no_available.txt", 8),
    ("meminfo_garbled.txt", 8),
    ("no_such_meminfo.txt", 8),
    ("meminfo_13g.txt", "eight"),
    ("meminfo_13g.txt", 0),
])
def test_bad_input_fails(meminfo, cores):
    done = jobs(meminfo, cores)
    assert done.returncode != 0
    assert done.stdout == ""
