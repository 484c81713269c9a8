"""Known-answer runs of the mux skew bench's measurements on synthetic ring, reference and replica edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure"
PERIOD = 248e-12
FIRST = 0.45e-9
RAMP = 5e-12


def pwl(node, crossings, start_high=False):
    """A 0.7 V signal toggling at each crossing time, with 5 ps ramps."""
    level = 0.7 if start_high else 0.0
    points = [f"0 {level}"]
    for time in sorted(crossings):
        points.append(f"{time - RAMP / 2:.6e} {level}")
        level = 0.7 - level
        points.append(f"{time + RAMP / 2:.6e} {level}")
    return f"V{node} {node} 0 pwl({' '.join(points)})"


def square(node, first_rise, cycles=8, delay=0.0, inverted=False):
    """Square wave of the ring's period, rising at first_rise + delay (falling if inverted)."""
    edges = []
    for k in range(cycles):
        edges += [first_rise + delay + k * PERIOD, first_rise + delay + (k + 0.5) * PERIOD]
    return pwl(node, edges, start_high=inverted)


def measure(tmp_path, text):
    return run_deck(tmp_path, text)


def deck(inside, outside, control, include, stop=2.5e-9):
    inner = "\n".join(inside)
    outer = "\n".join(outside)
    return f"""mux skew measurement case
Vdd VDD 0 dc 0.7
Rdd VDD 0 1k
XD fake
{outer}

.subckt fake
{inner}
.ends

.control
set t_stop = 2.5n
tran 1p {stop:.6e} 0 1p
{control}
.include "{MEASURE / include}"
{{report}}
.endc
.end
"""


# free-running ring: RINGP (xd.n4) rises at FIRST + (k - 1) PERIOD, the fourth after 400 ps at FIRST + 3 PERIOD

PERIOD_REPORT = """if $muxskew_ok
  echo "edge4 = $&t_edge4"
  echo "half = $half_text"
  echo "level = $vdd_text"
end"""


def period_deck(edges=8, stop=2.5e-9, inverted=False):
    ring = square("N4", FIRST - PERIOD, cycles=edges + 1, inverted=inverted)
    return deck([ring], [], "", "muxskew_period.inc", stop).replace("{report}", PERIOD_REPORT)


def test_period_and_fourth_edge(tmp_path):
    figures, log = measure(tmp_path, period_deck())
    assert "failed" not in log
    assert figures["ring_ghz"] == pytest.approx(1e-9 / PERIOD, rel=1e-3)
    assert figures["edge4"] == pytest.approx(FIRST + 3 * PERIOD, abs=0.1e-12)
    assert figures["half"] == pytest.approx(0.35)
    assert figures["level"] == pytest.approx(0.7)


def test_period_takes_rising_edges(tmp_path):
    # the same ring inverted: its fourth rising edge comes half a period later
    figures, _ = measure(tmp_path, period_deck(inverted=True))
    assert figures["edge4"] == pytest.approx(FIRST + 3.5 * PERIOD, abs=0.1e-12)


def test_period_missing_edge_fails(tmp_path):
    figures, log = measure(tmp_path, period_deck(edges=3))
    assert "fewer than four RINGP rising edges" in log
    assert "ring_ghz" not in figures and "edge4" not in figures


def test_period_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, period_deck(stop=2.2e-9))
    assert "the free-running run ended at" in log
    assert "ring_ghz" not in figures


# injection off: the ring's due edge at T_RING, INP falling 33.8 ps after it, INN 6 ps after INP,
# the second stage 60 ps after the ring, the fourth stage three stages of 29.6 ps after INP, FBG
# once 46.7 ps after the ring and REF rising at 600 ps and 8 ps after the ring

T_RING = FIRST + 3 * PERIOD

RING_REPORT = """if $muxskew_ok
  echo "inn_lag = $ring_inn_lag_text"
  echo "to_next = $ring_to_next_text"
  echo "to_inp = $ring_to_inp"
  echo "to_fbg = $ring_to_fbg"
  let ref_lag = t_ref - t_ring
  echo "ref_lag = $&ref_lag"
end"""


def ring_deck(fbg=True, stop=2.5e-9, half=True):
    inp = 33.8e-12
    inside = [square("N4", FIRST),
              square("P1", FIRST, delay=inp, inverted=True),
              square("N1", FIRST, delay=inp + 6e-12),
              square("P2", FIRST, delay=60e-12),
              square("P4", FIRST, delay=inp + 3 * 29.6e-12 - PERIOD / 2, inverted=True)]
    outside = [pwl("FBG", [T_RING + 46.7e-12, T_RING + 146.7e-12] if fbg else []),
               pwl("REF", [0.6e-9, 0.8e-9, T_RING + 8e-12]), "Rrefg REFG 0 1k"]
    control = "set half_text = 0.35" if half else ""
    return deck(inside, outside, control, "muxskew_ring.inc", stop).replace("{report}", RING_REPORT)


def test_ring_leg(tmp_path):
    figures, log = measure(tmp_path, ring_deck())
    assert "failed" not in log
    assert figures["ring_to_inp_ps"] == pytest.approx(33.8, abs=0.02)
    assert figures["ring_to_fbg_ps"] == pytest.approx(46.7, abs=0.02)
    assert figures["stage_ps"] == pytest.approx(29.6, abs=0.02)
    assert figures["inn_lag"] == pytest.approx(6e-12, abs=0.02e-12)
    assert figures["to_next"] == pytest.approx(60, abs=0.02)
    assert figures["to_inp"] == pytest.approx(33.8, abs=0.02)
    assert figures["to_fbg"] == pytest.approx(46.7, abs=0.02)
    assert figures["ref_lag"] == pytest.approx(8e-12, abs=0.02e-12)


def test_ring_missing_fbg_fails(tmp_path):
    figures, log = measure(tmp_path, ring_deck(fbg=False))
    assert "a ring, FBG or REF edge is missing with injection off" in log
    assert not {"ring_to_inp_ps", "ring_to_fbg_ps", "stage_ps", "to_inp"} & set(figures)


def test_ring_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, ring_deck(stop=2.2e-9))
    assert "the run with injection off ended at" in log
    assert "ring_to_fbg_ps" not in figures


def test_ring_without_threshold_fails(tmp_path):
    figures, log = measure(tmp_path, ring_deck(half=False))
    assert "no threshold from the free-running run" in log
    assert "ring_to_fbg_ps" not in figures


# injection on: REF's second rise at T_REF, the ring's due edge 0.2 ps after it, INP falling
# 54.7 ps and REFG rising 67.5 ps after REF, INN 7.3 ps after INP and the second stage 63 ps
# after REF. The run with injection off gave 33.8 ps to INP, 44 ps to FBG, 60 ps to the second
# stage and 6 ps from INP to INN.

T_REF = T_RING - 0.2e-12

CARRIED = """set half_text = 0.35
set ring_to_inp = 33.8
set ring_to_fbg = 44.0
set ring_to_next_text = 60.0
set ring_inn_lag_text = 6e-12"""


def skew_deck(refg_edges=2, stop=2.5e-9, carried=CARRIED, swap=False):
    inp = T_REF + 54.7e-12
    inside = [square("N4", FIRST),
              pwl("P1", [inp, inp + 0.5 * PERIOD], start_high=True),
              pwl("N1", [inp + 7.3e-12, inp + 7.3e-12 + 0.5 * PERIOD]),
              pwl("P2", [T_REF + 63e-12, T_REF + 63e-12 + 0.5 * PERIOD])]
    refg = [0.6e-9 + 67.5e-12, 0.8e-9 + 67.5e-12, T_REF + 67.5e-12][:refg_edges + 1]
    ref = [0.6e-9, 0.8e-9, T_REF]
    if swap:
        ref, refg = refg, ref
    outside = [pwl("REF", ref), pwl("REFG", refg), "Rfbg FBG 0 1k"]
    return deck(inside, outside, carried, "muxskew_skew.inc", stop).replace("{report}", "")


def test_skew(tmp_path):
    figures, log = measure(tmp_path, skew_deck())
    assert "failed" not in log
    assert figures["ref_to_inp_ps"] == pytest.approx(54.7, abs=0.02)
    assert figures["ref_to_refg_ps"] == pytest.approx(67.5, abs=0.02)
    assert figures["ref_lead_ps"] == pytest.approx(0.2, abs=0.02)
    # (54.7 - 67.5) - (33.8 - 44)
    assert figures["skew_ps"] == pytest.approx(-2.6, abs=0.02)
    assert figures["halves_ps"] == pytest.approx(1.3, abs=0.02)
    # (63 - 67.5) - (60 - 44)
    assert figures["skew_next_ps"] == pytest.approx(-20.5, abs=0.02)


def test_skew_with_reference_and_replica_exchanged(tmp_path):
    figures, _ = measure(tmp_path, skew_deck(swap=True))
    assert figures["ref_to_refg_ps"] == pytest.approx(-67.5, abs=0.02)
    assert figures["ref_lead_ps"] == pytest.approx(-67.3, abs=0.02)
    assert figures["skew_ps"] == pytest.approx(64.9, abs=0.02)


def test_skew_missing_refg_edge_fails(tmp_path):
    figures, log = measure(tmp_path, skew_deck(refg_edges=1))
    assert "a ring, REF or REFG edge is missing with injection on" in log
    assert "skew_ps" not in figures and "ref_to_refg_ps" not in figures


def test_skew_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, skew_deck(stop=2.2e-9))
    assert "the run with injection on ended at" in log
    assert "skew_ps" not in figures


def test_skew_without_ring_leg_fails(tmp_path):
    figures, log = measure(tmp_path, skew_deck(carried="set half_text = 0.35"))
    assert "no ring leg figures from the run with injection off" in log
    assert "skew_ps" not in figures
