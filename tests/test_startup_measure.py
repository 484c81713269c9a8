"""Known-answer runs of the startup deck's measurements on synthetic edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "measure"
CASES = ROOT / "tests" / "cases"


def run(tmp_path, text):
    return run_deck(tmp_path, text, r"\w+_(?:ns|ghz|mv)")


def edges(times_ns, high=0.7, start_high=False):
    """PWL points of a signal with 10 ps edges centred on the given times."""
    level = high if start_high else 0.0
    points = [f"0 {level}"]
    for time in times_ns:
        new = 0.0 if level else high
        points += [f"{time - 0.005:.4f}n {level}", f"{time + 0.005:.4f}n {new}"]
        level = new
    return " ".join(points)


def pwl(name, node, times_ns, start_high=False):
    """A PWL source, its points on continuation lines."""
    points = edges(times_ns, start_high=start_high).split(" ")
    pairs = [" ".join(points[k:k + 2]) for k in range(0, len(points), 2)]
    lines = [f"{name} {node} 0 pwl("]
    for k in range(0, len(pairs), 8):
        lines.append("+ " + " ".join(pairs[k:k + 8]))
    lines.append("+ )")
    return "\n".join(lines)


# start-up run: START falls at 3 ns, a DIVCK pulse before it that must not count,
# then DIVCK rises at 10, 14.5 and 19 ns and stays high 1 ns each time
DIVCK_START = [1, 2, 10, 11, 14.5, 15.5, 19, 20]


def start_deck(start=True, divck=DIVCK_START, end_ns=25):
    start_source = pwl("Vst", "START", [3], start_high=True) if start else "Vst START 0 0.7"
    return f"""start-up measurement case
Vdd VDD 0 0.7
{start_source}
{pwl("Vdv", "DIVCK", divck)}
Xdut fake
.subckt fake
Vpre VPRE 0 pwl(0 0.3 40n 0.7)
.ends
.control
tran 5p {end_ns}n 0 5p
let ratio = 16
.include "{MEASURE}/startup_start.inc"
.endc
.end
"""


def test_start_known_answer(tmp_path):
    figures, log = run(tmp_path, start_deck())
    assert "failed" not in log
    assert figures["divck_start_ns"] == pytest.approx(16.0, abs=0.02)
    assert figures["vpre_ring_ghz"] == pytest.approx(16 / 4.5, abs=0.005)
    assert figures["vpre_mv"] == pytest.approx(490, abs=1)


def test_start_never_falls(tmp_path):
    figures, log = run(tmp_path, start_deck(start=False))
    assert "startup measurement failed: START never fell" in log
    assert not figures


def test_start_missing_third_edge(tmp_path):
    figures, log = run(tmp_path, start_deck(divck=DIVCK_START[:6]))
    assert "startup measurement failed: no third DIVCK edge" in log
    assert not figures


def test_start_run_cut_short(tmp_path):
    figures, log = run(tmp_path, start_deck(end_ns=18))
    assert "startup measurement failed: no third DIVCK edge" in log
    assert not figures


# reference-stop runs: REF stops at 3.2 ns and the spans count from 7.2 to 33.2 ns
def clock(period_ps, slow_at_ns=None, slow_ps=0, first_ns=0.5, end_ns=33.2):
    """CKOUT rising edge times: a steady period, one period stretched at slow_at_ns,
    and a 1 ns gap at 5 ns, before the window, that must not count."""
    times, t = [], first_ns
    while t < end_ns - 0.3:
        period = period_ps / 1e3
        if slow_at_ns is not None and slow_at_ns <= t < slow_at_ns + period:
            period = slow_ps / 1e3
        if 5 <= t < 5 + period:
            period = 1.0
        times += [t, t + period / 2]
        t += period
    return times


def stop_deck(runs, end_ns=33.2):
    """One transient a run, as the deck runs them: runs is a list of CKOUT edge lists,
    stuck low first."""
    sources, body = [], []
    for k, times in enumerate(runs):
        sources.append(pwl(f"Vck{k}", f"CK{k}", times))
    select = " + ".join(f"v(ck{k})*(run_index == {k})" for k in range(len(runs)))
    body = "\n".join(f"""alterparam run_index={k}
reset
set level = {k}
tran 5p {end_ns}n 0 5p
let t_stop = 3.2n
.include "{MEASURE}/startup_stop.inc\"""" for k in range(len(runs)))
    return f"""reference-stop measurement case
.param run_index=0
Vdd VDD 0 0.7
{chr(10).join(sources)}
Bck CKOUT 0 v={select}
.control
set ring_min = 1e3
set ring_runs = 0
{body}
.include "{MEASURE}/startup_ring.inc"
.endc
.end
"""


def test_stop_worst_span(tmp_path):
    figures, log = run(tmp_path, stop_deck([clock(250, slow_at_ns=20, slow_ps=350), clock(250)]))
    assert "failed" not in log
    assert figures["stuck_low_ghz"] == pytest.approx(16 / 4.1, abs=0.005)
    assert figures["stuck_high_ghz"] == pytest.approx(4.0, abs=0.005)
    assert figures["ring_min_ghz"] == pytest.approx(16 / 4.1, abs=0.005)


@pytest.mark.parametrize("low_ps, high_ps", [(250, 500), (500, 250)])
def test_stop_lower_of_both_orders(tmp_path, low_ps, high_ps):
    figures, _ = run(tmp_path, stop_deck([clock(low_ps), clock(high_ps)]))
    assert figures["stuck_low_ghz"] == pytest.approx(1e3 / low_ps, abs=0.005)
    assert figures["stuck_high_ghz"] == pytest.approx(1e3 / high_ps, abs=0.005)
    assert figures["ring_min_ghz"] == pytest.approx(2.0, abs=0.005)


def test_stop_no_edges_after_the_stop(tmp_path):
    figures, log = run(tmp_path, stop_deck([clock(250), clock(250, end_ns=6)]))
    assert "startup measurement failed" in log
    assert "stuck_high_ghz" not in figures
    assert "ring_min_ghz" not in figures
    assert figures["stuck_low_ghz"] == pytest.approx(4.0, abs=0.005)


def test_stop_run_cut_short(tmp_path):
    figures, log = run(tmp_path, stop_deck([clock(250), clock(250)], end_ns=20))
    assert "startup measurement failed: the reference-stop run ended" in log
    assert not figures


# hold runs, from the case files: REF's last rise at 1.2 ns after an earlier pulse,
# then REF falls at 3.2 ns and stays low, or stays high
def hold_deck(case, end_ns=16):
    waves = (CASES / f"startup_hold_{case}.sp").read_text()
    return f"""hold measurement case
.param stop_level=0
Vdd VDD 0 0.7
{waves}
.control
set hold_worst = 0
set hold_runs = 0
foreach level 0 1
  alterparam stop_level=$level
  reset
  tran 5p {end_ns}n 0 5p
  let tref = 4n
.include "{MEASURE}/startup_hold.inc"
end
.include "{MEASURE}/startup_release.inc"
.endc
.end
"""


def test_hold_known_answer(tmp_path):
    figures, log = run(tmp_path, hold_deck("low_later"))
    assert "failed" not in log
    assert figures["hold_low_ns"] == pytest.approx(4.85, abs=0.01)
    assert figures["timer_low_ns"] == pytest.approx(2.8, abs=0.01)
    assert figures["hold_high_ns"] == pytest.approx(2.85, abs=0.01)
    assert figures["timer_high_ns"] == pytest.approx(2.7, abs=0.01)
    assert figures["hold_release_ns"] == pytest.approx(4.85, abs=0.01)


def test_hold_later_of_both_orders(tmp_path):
    figures, log = run(tmp_path, hold_deck("high_later"))
    assert "failed" not in log
    assert figures["hold_low_ns"] == pytest.approx(4.85, abs=0.01)
    assert figures["hold_high_ns"] == pytest.approx(5.8, abs=0.01)
    assert figures["hold_release_ns"] == pytest.approx(5.8, abs=0.01)


def test_hold_divck_late(tmp_path):
    figures, log = run(tmp_path, hold_deck("divck_late"))
    assert "over two reference periods after the ring's first edge" in log
    assert "hold_low_ns" not in figures
    assert "hold_release_ns" not in figures


def test_hold_divck_stopped(tmp_path):
    figures, log = run(tmp_path, hold_deck("divck_stopped"))
    assert "DIVCK did not rise and fall" in log
    assert "hold_release_ns" not in figures


def test_hold_divck_runt(tmp_path):
    figures, log = run(tmp_path, hold_deck("divck_runt"))
    assert "too short for a divided clock" in log
    assert "hold_low_ns" not in figures
    assert "hold_release_ns" not in figures


def test_hold_no_ring_edge(tmp_path):
    figures, log = run(tmp_path, hold_deck("ring_held"))
    assert "no ring edge after the last REF rising edge" in log
    assert "hold_low_ns" not in figures
    assert "hold_release_ns" not in figures


def test_hold_run_cut_short(tmp_path):
    figures, log = run(tmp_path, hold_deck("low_later", end_ns=8))
    assert "before DIVCK rose and fell" in log
    assert "hold_low_ns" not in figures
    assert "hold_release_ns" not in figures
