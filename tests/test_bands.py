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


def window_steps(frequencies):
    """Relative steps whose two frequencies span part of 3 to 5 GHz, worked by hand in the cases."""
    return [(first - second) / first for first, second in zip(frequencies, frequencies[1:])
            if second <= 5.0 and first >= 3.0]


def ratio(steps):
    return max(steps) / (sum(steps) / len(steps))


@pytest.mark.parametrize("case, ratio, code", [
    ("bands_steps_low.txt", 1.6, 2),
    ("bands_steps_high.txt", 1.6, 0),
])
def test_step_ratio_known_answer_at_either_end(case, ratio, code):
    result = run(CASES / case, 5)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["step_ratio"] == pytest.approx(ratio, abs=1e-3)
    assert values["step_max_pct"] == pytest.approx(20.0, abs=1e-3)
    assert values["step_mean_pct"] == pytest.approx(12.5, abs=1e-3)
    assert values["step_max_code"] == code


def test_step_ratio_counts_window_pairs_only():
    values = figures(run(CASES / "bands_outside.txt", 6))
    low = [0.8 / 5.6, 0.8 / 4.8, 0.8 / 4.0, 0.7 / 3.2]
    high = [0.8 / 5.8, 0.8 / 5.0, 0.9 / 4.2]
    assert window_steps([6.5, 5.6, 4.8, 4.0, 3.2, 2.5]) == pytest.approx(low)
    assert window_steps([7.5, 6.4, 5.8, 5.0, 4.2, 3.3]) == pytest.approx(high)
    assert values["step_ratio"] == pytest.approx(max(ratio(low), ratio(high)), abs=1e-3)
    assert values["step_ratio"] == pytest.approx(1.2550, abs=1e-3)
    assert values["step_max_code"] == 4


def test_skipped_codes_outside_window():
    result = run(CASES / "bands_skip.txt", 12)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["fmin_ghz"] == pytest.approx(1.5, abs=1e-3)
    assert values["fmax_ghz"] == pytest.approx(9.5, abs=1e-3)
    low = window_steps([6.2, 5.5, 4.8, 4.1, 3.5, 2.9, 2.4])
    high = window_steps([7.4, 6.6, 5.8, 5.0, 4.3, 3.6, 2.95])
    assert len(low) == 4 and len(high) == 4
    assert values["step_ratio"] == pytest.approx(max(ratio(low), ratio(high)), abs=1e-3)


@pytest.mark.parametrize("case, codes", [
    ("bands_skip_window.txt", 12),
    ("bands_rising.txt", 4),
])
def test_bad_steps_fail(case, codes):
    result = run(CASES / case, codes)
    assert result.returncode != 0
    assert "error" in result.stderr
