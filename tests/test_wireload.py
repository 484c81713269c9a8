import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import wireload  # noqa: E402


def cells(*names, replace=None):
    circuits = {}
    for name in names:
        text = (CASES / name).read_text()
        if replace:
            text = text.replace(*replace)
        circuits.update(wireload.subcircuits(text))
    return circuits


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "wireload.py"), *map(str, arguments)], capture_output=True, text=True)


def test_every_net_loaded():
    assert wireload.problems(cells("wireload_good.sp"), "pair") == []


def test_missing_load_named():
    assert wireload.problems(cells("wireload_missing.sp"), "pair") == ["no wire load on MID"]


def test_double_load_named():
    assert wireload.problems(cells("wireload_double.sp"), "pair") == ["2 wire loads on MID"]


def test_parent_of_good_cells():
    circuits = cells("wireload_good.sp", "wireload_parent.sp")
    assert wireload.tops(circuits) == ["twopair"]
    assert wireload.problems(circuits, "twopair") == []


def test_unloaded_inner_net_named_by_path():
    circuits = cells("wireload_missing.sp", "wireload_parent.sp")
    assert wireload.problems(circuits, "twopair") == ["no wire load on X1.MID", "no wire load on X2.MID"]


def test_output_port_without_load_caught_in_the_parent():
    circuits = cells("wireload_parent.sp", "wireload_good.sp", replace=("Cw2 OUT VSS {wire_cap}", ""))
    assert wireload.problems(circuits, "pair") == []
    assert wireload.problems(circuits, "twopair") == ["no wire load on MID"]


def test_net_loaded_by_driver_and_receiver():
    circuits = cells("wireload_parent.sp", "wireload_good.sp", replace=("Cw1 MID", "Cw3 IN VSS {wire_cap}\nCw1 MID"))
    assert wireload.problems(circuits, "twopair") == ["2 wire loads on MID"]


def test_port_loaded_twice_inside_the_cell():
    circuits = cells("wireload_parent.sp", "wireload_good.sp", replace=("Cw1 MID", "Cw3 OUT VSS {wire_cap}\nCw1 MID"))
    assert wireload.problems(circuits, "pair") == ["2 wire loads on OUT"]
    assert "2 wire loads on OUT" in wireload.problems(circuits, "twopair")


def test_exit_codes():
    assert run(CASES / "wireload_good.sp").returncode == 0
    result = run(CASES / "wireload_missing.sp")
    assert result.returncode == 1 and "pair: no wire load on MID" in result.stdout


@pytest.mark.parametrize("case", ["wireload_unended.sp", "no_such_file.sp", "wireload_parent.sp"])
def test_unreadable_or_incomplete_input_fails(case):
    result = run(CASES / case)
    assert result.returncode == 2 and result.stderr


def test_no_arguments_fails():
    assert run().returncode == 2


def test_every_block_and_the_whole_loop():
    result = run(*sorted((ROOT / "spice").glob("*.sp")))
    assert result.returncode == 0, result.stdout
