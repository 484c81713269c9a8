"""Known-answer runs of the inject bench's range measurement on synthetic edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure" / "inject_range.inc"
PERIOD = 250e-12
FIRST = 700e-12
RELEASE = 50e-12
D_RING = 30e-12
D_REF = 50e-12
OFFSETS = [0.05, 0.08, 0.12, 0.15, 0.18, 0.21, 0.25, 0.30]


def wave(rises, falls, start):
    """PWL points of a 0.7 V signal crossing 0.35 V exactly at the given times, 2 ps edges."""
    points = [(0.0, start)]
    for t, level in sorted([(t, 0.7) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(t - 1e-12, 0.7 - level), (t + 1e-12, level)]
    return " ".join(f"{t:.7e} {v}" for t, v in points)


def deck(errors_ps, gaps=None, side=0, skip_ref=None, cut=0.0, offsets=OFFSETS):
    """Three free ring cycles after the release, then eight injections. Injection j is due at
    B_j: REF rises D_REF before it, the ring's own N4 edge comes D_RING plus offsets[j] periods
    before it, and P1 falls errors_ps[j] after it, rising again gaps[j] periods later."""
    gaps = gaps or [0.5] * 8
    ref_rises = [FIRST - RELEASE]
    p1_falls = [FIRST + m * PERIOD for m in range(3)]
    n4_rises = [t - D_RING for t in p1_falls]
    p1_rises = [t + PERIOD / 2 for t in p1_falls]
    for j, (offset, error, gap) in enumerate(zip(offsets, errors_ps, gaps)):
        due = FIRST + (3 + j) * PERIOD
        if j != skip_ref:
            ref_rises.append(due - D_REF)
        n4_rises.append(due - D_RING - offset * PERIOD)
        p1_falls.append(due + error * 1e-12)
        p1_rises.append(due + error * 1e-12 + gap * PERIOD)
    ref_falls = [t + 0.45 * PERIOD for t in ref_rises]
    n4_falls = [t + PERIOD / 2 for t in n4_rises]
    end = FIRST + 11 * PERIOD + 0.2 * PERIOD
    return f"""inject measurement case
Vref REF 0 pwl({wave(ref_rises, ref_falls, 0)})
XD fakedline

.subckt fakedline
Vp1 P1 0 pwl({wave(p1_rises, p1_falls, 0.7)})
Vn4 N4 0 pwl({wave(n4_rises, n4_falls, 0.7)})
.ends

.control
tran 0.5p {end - cut:.7e} 0 0.5p
let half = 0.35
let tz = 400p
let tk = {PERIOD:.7e}
let t_end = {end:.7e}
let side = {side}
set range_name = "late_3g"
set release_name = "release_3g_ps"
.include "{MEASURE}"
.endc
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text, r"(?:late|early)_3g|release_3g_ps")


def test_range_interpolated_to_one_ps(tmp_path):
    # last within 1 ps at 0.15 (0.8 ps), first out at 0.18 (1.6 ps): 0.15 + 0.03*0.2/0.8
    figures, log = measure(tmp_path, deck([0, 0.2, 0.5, 0.8, 1.6, 3, 5, 8]))
    assert "failed" not in log
    assert figures["late_3g"] == pytest.approx(0.1575, abs=0.002)
    assert "release_3g_ps" not in figures


def test_every_offset_corrected(tmp_path):
    figures, _ = measure(tmp_path, deck([0, 0.1, 0.1, 0.2, 0.2, 0.3, 0.4, 0.5]))
    assert figures["late_3g"] == pytest.approx(0.30, abs=0.002)


def test_stops_at_first_miss_in_both_orders(tmp_path):
    # a miss at 0.12 ends the range there even though later offsets are corrected
    figures, _ = measure(tmp_path, deck([0, 0.2, 2.0, 0.3, 0.3, 0.3, 0.3, 0.3]))
    assert figures["late_3g"] == pytest.approx(0.08 + 0.04 * 0.8 / 1.8, abs=0.002)
    # and a miss at 0.21 after good ones ends it later
    figures, _ = measure(tmp_path, deck([0, 0.2, 0.3, 0.3, 0.3, 2.0, 0.3, 0.3]))
    assert figures["late_3g"] == pytest.approx(0.18 + 0.03 * 0.7 / 1.7, abs=0.002)


def test_early_offsets_and_release(tmp_path):
    # offsets of the other sign give the same range; the early run prints the release delay
    early = [-0.05] + [-x for x in OFFSETS[1:]]
    figures, _ = measure(tmp_path, deck([0, 0.2, 0.5, 0.8, 1.6, 3, 5, 8], side=1, offsets=early))
    assert figures["late_3g"] == pytest.approx(0.1575, abs=0.002)
    assert figures["release_3g_ps"] == pytest.approx(RELEASE * 1e12, abs=0.3)


def test_extra_edge_ends_range(tmp_path):
    # the first stage back up 0.2 of a period after the injection at 0.15: range ends at 0.12
    figures, _ = measure(tmp_path, deck([0, 0.2, 0.5, 0.8, 0.8, 0.8, 0.8, 0.8], gaps=[0.5, 0.5, 0.5, 0.2, 0.5, 0.5, 0.5, 0.5]))
    assert figures["late_3g"] == pytest.approx(0.12, abs=0.002)


def test_missing_reference_edge_fails(tmp_path):
    figures, log = measure(tmp_path, deck([0, 0.1, 0.1, 0.2, 0.2, 0.3, 0.4, 0.5], skip_ref=7))
    assert "inject measurement failed" in log
    assert figures == {}


def test_run_cut_short_fails(tmp_path):
    figures, log = measure(tmp_path, deck([0, 0.2, 0.5, 0.8, 1.6, 3, 5, 8], side=1, cut=300e-12))
    assert "ended at" in log
    assert figures == {}
