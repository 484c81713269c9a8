"""Known-answer runs of the loop bench's count of ring edges per DIVCK period."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "loop" / "count_measure.inc"
PERIOD = 4e-9
FIRST = 1e-9


def pulses(name, times, width=50e-12):
    points = ["0 0"]
    for time in times:
        points += [f"{time:.6e} 0", f"{time + 5e-12:.6e} 0.7", f"{time + width:.6e} 0.7", f"{time + width + 5e-12:.6e} 0"]
    return f"V{name} {name} 0 pwl({' '.join(points)})"


def deck(counts, divck=True, ckout_periods=None, cut_ns=0):
    """DIVCK every 4 ns from 1 ns, one period more than counts; counts[j] CKOUT edges
    evenly spread in DIVCK period j, the first 60 ps after its DIVCK edge. CKOUT stops
    after ckout_periods periods."""
    divck_times = [FIRST + j * PERIOD for j in range(len(counts) + 1)]
    ckout_times = []
    for j, count in enumerate(counts[:ckout_periods]):
        ckout_times += [divck_times[j] + 60e-12 + m * (PERIOD - 120e-12) / count for m in range(count)]
    end = FIRST + len(counts) * PERIOD + 0.6e-9
    return f"""count measurement case
{pulses("DIVCK", divck_times if divck else [], 2e-9)}
{pulses("CKOUT", ckout_times, 40e-12)}
.control
tran 1p {end - cut_ns * 1e-9:.6e} 0 1p
let half = 0.35
let tref = 4n
let t_first = {FIRST - 0.5e-9:.6e}
let t_end = {end:.6e}
.endc
.include "{MEASURE}"
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text, r"ring_count_\w+")


def test_even_count(tmp_path):
    figures, log = measure(tmp_path, deck([16] * 6))
    assert figures == {"ring_count_min": 16, "ring_count_max": 16}


def test_worst_of_each_side(tmp_path):
    figures, _ = measure(tmp_path, deck([16, 16, 15, 16, 17, 16]))
    assert figures == {"ring_count_min": 15, "ring_count_max": 17}


def test_worst_in_reverse_order(tmp_path):
    figures, _ = measure(tmp_path, deck([16, 17, 16, 15, 16, 16]))
    assert figures == {"ring_count_min": 15, "ring_count_max": 17}


def test_count_twelve(tmp_path):
    figures, _ = measure(tmp_path, deck([12] * 4))
    assert figures == {"ring_count_min": 12, "ring_count_max": 12}


def test_count_at_twice_and_half_the_ratio(tmp_path):
    figures, _ = measure(tmp_path, deck([16, 32, 16, 8, 16]))
    assert figures == {"ring_count_min": 8, "ring_count_max": 32}


def test_stopped_ring_counts_none(tmp_path):
    figures, log = measure(tmp_path, deck([16] * 6, ckout_periods=3))
    assert figures == {"ring_count_min": 0, "ring_count_max": 16}


def test_no_divck_fails(tmp_path):
    figures, log = measure(tmp_path, deck([16] * 6, divck=False))
    assert "no whole DIVCK period" in log
    assert not figures
