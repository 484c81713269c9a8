"""Known-answer runs of the select bench's window measurement on synthetic edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure" / "select_window.inc"
PERIOD = 200e-12
FIRST = 700e-12
STAGE = 30e-12


def wave(low_to_high, high_to_low, start=0.0):
    """PWL points of a 0.7 V signal crossing 0.35 V exactly at the given times, 5 ps edges."""
    points = [(0.0, start)]
    edges = sorted([(t, 0.7) for t in low_to_high] + [(t, 0.0) for t in high_to_low])
    for t, level in edges:
        points += [(t - 2.5e-12, 0.7 - level), (t + 2.5e-12, level)]
    return " ".join(f"{t:.6e} {v}" for t, v in points)


def deck(ratio=20, seli_lead=45e-12, ref_lead=15e-12, seli_close=60e-12, seli=True, cut=0.0, ring_edges=None):
    """A restart at FIRST and ratio ring periods to the edge inside the window. N4 rises STAGE before
    each P1 fall. SELI rises seli_lead before N4's rise there and falls seli_close after it; the second
    REF edge comes ref_lead before that N4 rise (negative: after it)."""
    inside = FIRST + ratio * PERIOD
    n4_due = inside - STAGE
    count = ring_edges if ring_edges is not None else ratio + 3
    p1_falls = [FIRST + k * PERIOD for k in range(count)]
    p1_rises = [t + PERIOD / 2 for t in p1_falls]
    n4_rises = [t - STAGE for t in p1_falls]
    n4_falls = [t + PERIOD / 2 for t in n4_rises]
    ref = wave([650e-12, n4_due - ref_lead], [650e-12 + 2e-9])
    seli_wave = wave([n4_due - seli_lead], [n4_due + seli_close]) if seli else "0 0"
    end = inside + 1.2 * PERIOD
    return f"""select measurement case
Vref REF 0 pwl({ref})
XD fakedline

.subckt fakedline
XM fakemux
Vp1 P1 0 pwl({wave(p1_rises, p1_falls, 0.7)})
Vn4 N4 0 pwl({wave(n4_rises, n4_falls, 0.7)})
.ends

.subckt fakemux
Vseli SELI 0 pwl({seli_wave})
.ends

.control
tran 1p {end - cut:.6e} 0 1p
let half = 0.35
let tz = 400p
let tk = {PERIOD:.6e}
let ratio = {ratio}
let t_end = {end:.6e}
.include "{MEASURE}"
.endc
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text, r"(?:count|sel_rise_margin|sel_fall_margin)_\d+")


def test_known_margins_and_count(tmp_path):
    # rise: REF 15 ps before N4, so 45 - 15 = 30 ps; fall: SELI falls 60 ps after N4's rise and
    # N4 falls 100 ps after it, so the later term is 40 ps
    figures, log = measure(tmp_path, deck())
    assert "failed" not in log
    assert figures["count_20"] == 20
    assert figures["sel_rise_margin_20"] == pytest.approx(30, abs=0.3)
    assert figures["sel_fall_margin_20"] == pytest.approx(40, abs=0.3)


def test_ref_after_ring_edge(tmp_path):
    # REF 10 ps after N4: the rise margin is to N4 (45 ps), the first fall term from REF (50 ps)
    figures, _ = measure(tmp_path, deck(ref_lead=-10e-12, seli_close=60e-12))
    assert figures["sel_rise_margin_20"] == pytest.approx(45, abs=0.3)
    assert figures["sel_fall_margin_20"] == pytest.approx(40, abs=0.3)
    figures, _ = measure(tmp_path, deck(ref_lead=-10e-12, seli_close=45e-12))
    assert figures["sel_fall_margin_20"] == pytest.approx(35, abs=0.3)


def test_fall_margin_worse_term_in_both_orders(tmp_path):
    # closing 35 ps after the later input edge (65 ps before the next fall), then 75 ps after it (25 ps before)
    figures, _ = measure(tmp_path, deck(seli_close=35e-12))
    assert figures["sel_fall_margin_20"] == pytest.approx(35, abs=0.3)
    figures, _ = measure(tmp_path, deck(seli_close=75e-12))
    assert figures["sel_fall_margin_20"] == pytest.approx(25, abs=0.3)


def test_count_at_ratio_12(tmp_path):
    figures, _ = measure(tmp_path, deck(ratio=12))
    assert figures["count_12"] == 12
    assert figures["sel_rise_margin_12"] == pytest.approx(30, abs=0.3)


def test_window_that_opens_late(tmp_path):
    # SELI 5 ps after REF: a negative margin is printed as it is
    figures, _ = measure(tmp_path, deck(seli_lead=10e-12, ref_lead=15e-12))
    assert figures["sel_rise_margin_20"] == pytest.approx(-5, abs=0.3)


def test_missing_window_fails(tmp_path):
    figures, log = measure(tmp_path, deck(seli=False))
    assert "select measurement failed: SELI never rose" in log
    assert figures == {}


def test_missing_ring_edge_fails(tmp_path):
    # the ring stops before the window
    figures, log = measure(tmp_path, deck(ring_edges=15))
    assert "select measurement failed" in log
    assert figures == {}


def test_run_cut_short_fails(tmp_path):
    figures, log = measure(tmp_path, deck(cut=100e-12))
    assert "ended at" in log
    assert figures == {}
