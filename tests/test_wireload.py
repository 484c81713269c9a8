import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import wireload  # noqa: E402


def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "wireload.py"), *map(str, paths)], capture_output=True, text=True)


def test_every_net_loaded():
    assert wireload.missing((CASES / "wireload_good.sp").read_text()) == []


def test_missing_load_named():
    assert wireload.missing((CASES / "wireload_missing.sp").read_text()) == [("pair", "MID")]


def test_double_load_named():
    assert wireload.missing((CASES / "wireload_double.sp").read_text()) == [("pair", "MID (loaded 2 times)")]


def test_ports_and_parents_exempt():
    assert wireload.missing((CASES / "wireload_parent.sp").read_text()) == []


def test_exit_codes():
    assert run(CASES / "wireload_good.sp").returncode == 0
    result = run(CASES / "wireload_good.sp", CASES / "wireload_missing.sp")
    assert result.returncode == 1 and "no wire load on MID" in result.stdout


@pytest.mark.parametrize("case", ["wireload_unended.sp", "no_such_file.sp"])
def test_unreadable_input_fails(case):
    result = run(CASES / case)
    assert result.returncode == 2 and result.stderr


def test_no_arguments_fails():
    assert run().returncode == 2


def test_every_block_of_the_project():
    result = run(*sorted((ROOT / "spice").glob("*.sp")))
    assert result.returncode == 0, result.stdout
