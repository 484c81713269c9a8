import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "bands.py"
CASES = Path(__file__).resolve().parent / "cases"


def run(case, codes, env=None):
    args = [sys.executable, str(SCRIPT), "--codes", str(codes)]
    if case is not None:
        args.append(str(case))
    return subprocess.run(args, capture_output=True, text=True, env=env)


def figures(result):
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = float(value)
    return values


def test_known_answer():
    result = run(CASES / "bands_known.txt", 4)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["fmin_ghz"] == pytest.approx(2.8, abs=1e-3)
    assert values["fmax_ghz"] == pytest.approx(6.0, abs=1e-3)
    assert values["overlap_pct"] == pytest.approx(12.5, abs=0.01)
    assert values["band4g"] == 2
    assert values["krel_per_v"] == pytest.approx(0.9 / 3.95 / 0.4, rel=1e-3)


def test_gap_gives_negative_overlap():
    values = figures(run(CASES / "bands_gap.txt", 4))
    assert values["overlap_pct"] == pytest.approx(-40.0, abs=0.01)


@pytest.mark.parametrize("case", ["bands_order_a.txt", "bands_order_b.txt"])
def test_least_overlap_in_either_order(case):
    result = run(CASES / case, 3)
    assert result.returncode == 0, result.stderr
    assert figures(result)["overlap_pct"] == pytest.approx(10.0, abs=0.01)


def test_pairs_outside_window_ignored():
    values = figures(run(CASES / "bands_outside.txt", 6))
    assert values["overlap_pct"] == pytest.approx(12.5, abs=0.01)


@pytest.mark.parametrize("case, code", [("bands_target_a.txt", 2), ("bands_target_b.txt", 1)])
def test_band_nearest_mid_range(case, code):
    assert figures(run(CASES / case, 3))["band4g"] == code


def test_reads_run_folder(tmp_path):
    (tmp_path / "bands.txt").write_text((CASES / "bands_known.txt").read_text())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(None, 4, env)
    assert result.returncode == 0, result.stderr
    assert figures(result)["fmin_ghz"] == pytest.approx(2.8, abs=1e-3)


@pytest.mark.parametrize("case", [
    "bands_empty.txt",
    "bands_no_rows.txt",
    "bands_garbled.txt",
    "bands_missing_code.txt",
    "bands_zero.txt",
    "bands_extra_field.txt",
    "bands_swapped.txt",
])
def test_bad_input_fails(case):
    result = run(CASES / case, 4)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "bands.txt", 4)
    assert result.returncode != 0
    assert "error" in result.stderr


def test_short_table_fails_full_count():
    result = run(CASES / "bands_known.txt", 64)
    assert result.returncode != 0
