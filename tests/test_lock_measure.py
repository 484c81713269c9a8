"""Known-answer runs of the loop bench's lock measurement on synthetic edges."""
from pathlib import Path

import pytest

from ngspice_case import run_deck

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "bench" / "loop" / "lock_measure.inc"
PERIOD = 4e-9
FIRST = 1e-9


def deck(errors_ps, fbg=True, skip=1, fbg_edges=None, cut_ns=0, steps_mv=None, held=None):
    """Ten reference cycles. FBG follows REFG by errors_ps[k]; N4 rises on the reference edge.
    The first skip REFG edges come before t_first and are not compared. FBG stops after
    fbg_edges edges, and the transient stops cut_ns before the end that the measurement expects.
    VCTRL moves by steps_mv[k] 0.3 ns after reference edge k. With held, a list of
    reference edges, the deck sets compares_only and RSTB is low on those edges and high
    on the others; None in errors_ps leaves that edge without FBG."""
    cycles = len(errors_ps)
    level, points = 0.3, ["0 0.3"]
    for k, step in enumerate(steps_mv or []):
        edge = FIRST + k * PERIOD + 0.3e-9
        points += [f"{edge:.6e} {level:.6f}", f"{edge + 20e-12:.6e} {level + step * 1e-3:.6f}"]
        level += step * 1e-3
    vctrl_source = f"Vctrl VCTRL 0 pwl({' '.join(points)})"
    points = ["0 0"]
    for k, error in enumerate(errors_ps[:fbg_edges]):
        if error is None:
            continue
        edge = FIRST + k * PERIOD + error * 1e-12
        points += [f"{edge:.6e} 0", f"{edge + 5e-12:.6e} 0.7", f"{edge + 100e-12:.6e} 0.7", f"{edge + 105e-12:.6e} 0"]
    fbg_source = f"Vfg FBG 0 pwl({' '.join(points)})" if fbg else "Vfg FBG 0 0"
    end = FIRST + cycles * PERIOD - 1e-9
    gate = ""
    if held is not None:
        points, last = ["0 0"], 0
        for k in range(cycles):
            level = -5e-9 if k in held else 0.7   # a held RSTB a little below zero, as the loop deck reads it
            points += [f"{FIRST + k * PERIOD - 0.5e-9:.6e} {last}", f"{FIRST + k * PERIOD - 0.48e-9:.6e} {level}"]
            last = level
        gate = f"Vrstb RSTB 0 pwl({' '.join(points)})\nset compares_only"
    return f"""lock measurement case
Vdd VDD 0 0.7
Rload VDD 0 7k
{vctrl_source}
Xdut fake

.subckt fake
Vrg REFG 0 pulse(0 0.7 {FIRST:.6e} 5p 5p 1.99n 4n)
{fbg_source}
.ends


.control
tran 1p {end - cut_ns * 1e-9:.6e} 0 1p
let full = 0.7
let half = 0.35
let tref = 4n
let t_end = {end:.6e}
let ncycles = {cycles - skip}
let t_first = {FIRST + (skip - 0.5) * PERIOD:.6e}
.endc
{gate.splitlines()[0] if gate else ""}
.control
{gate.splitlines()[1] if gate else ""}
.endc
.include "{MEASURE}"
.end
"""


def measure(tmp_path, text):
    return run_deck(tmp_path, text, r"\w+_(?:ps|mw)|sign_steps|wrong_sign_steps")


ERRORS = [0, 12, -4, 5, 9, -7, 3, 2, 1, 6]


def test_worst_of_last_eight(tmp_path):
    figures, log = measure(tmp_path, deck(ERRORS))
    assert "Error" not in log
    assert figures["lock_error_ps"] == pytest.approx(9, abs=0.3)
    assert figures["start_error_ps"] == pytest.approx(12, abs=0.3)


def test_start_error_at_first_compared_cycle(tmp_path):
    errors = [700, 40, -25] + ERRORS[3:]
    figures, _ = measure(tmp_path, deck(errors, skip=2))
    assert figures["start_error_ps"] == pytest.approx(-25, abs=0.3)
    assert figures["lock_error_ps"] == pytest.approx(25, abs=0.3)


def test_worst_in_reverse_order(tmp_path):
    figures, _ = measure(tmp_path, deck(ERRORS[:2] + ERRORS[:1:-1]))
    assert figures["lock_error_ps"] == pytest.approx(9, abs=0.3)


def test_negative_worst_and_sign(tmp_path):
    errors = [0, -12, 1, 2, -11, 3, 2, 1, 0, 2]
    figures, _ = measure(tmp_path, deck(errors))
    assert figures["lock_error_ps"] == pytest.approx(11, abs=0.3)
    assert figures["start_error_ps"] == pytest.approx(-12, abs=0.3)


def test_power(tmp_path):
    figures, _ = measure(tmp_path, deck(ERRORS))
    assert figures["power_mw"] == pytest.approx(0.07, rel=0.01)


def test_missing_feedback_fails(tmp_path):
    figures, log = measure(tmp_path, deck(ERRORS, fbg=False))
    assert "failed" in log
    assert figures.get("lock_error_ps", -1) < 0


def test_missing_late_feedback_fails(tmp_path):
    figures, log = measure(tmp_path, deck(ERRORS, fbg_edges=6))
    assert "no FBG edge at cycle 6" in log
    assert "lock_error_ps" not in figures


def test_run_stopped_early_fails(tmp_path):
    figures, log = measure(tmp_path, deck(ERRORS, cut_ns=5))
    assert "run ended at" in log
    assert "lock_error_ps" not in figures


# VCTRL steps against the errors' signs: a late ring (error above zero) must raise VCTRL

def following(errors, gain=0.1):
    return [gain * error for error in errors]


def test_steps_of_the_right_sign(tmp_path):
    figures, log = measure(tmp_path, deck(ERRORS, steps_mv=following(ERRORS)))
    # compares 12, -4, 5, 9, -7, 3, 2 and 1 ps are followed by a step; 1 ps is not judged
    assert figures["sign_steps"] == 7
    assert figures["wrong_sign_steps"] == 0


def test_wrong_step_early(tmp_path):
    steps = following(ERRORS)
    steps[2] = -steps[2]
    figures, log = measure(tmp_path, deck(ERRORS, steps_mv=steps))
    assert figures["wrong_sign_steps"] == 1
    assert "after compare 2 has the wrong sign" in log


def test_wrong_step_late(tmp_path):
    steps = following(ERRORS)
    steps[7] = -steps[7]
    figures, log = measure(tmp_path, deck(ERRORS, steps_mv=steps))
    assert figures["wrong_sign_steps"] == 1
    assert "after compare 7 has the wrong sign" in log


def test_swapped_pump(tmp_path):
    figures, _ = measure(tmp_path, deck(ERRORS, steps_mv=following(ERRORS, -0.1)))
    assert figures["wrong_sign_steps"] == figures["sign_steps"] == 7


def test_missing_step_is_wrong(tmp_path):
    steps = following(ERRORS)
    steps[4] = 0
    figures, _ = measure(tmp_path, deck(ERRORS, steps_mv=steps))
    assert figures["wrong_sign_steps"] == 1


def test_small_errors_not_judged(tmp_path):
    errors = [0, 1.5, -1.8, 1.0, 0.5, -0.4, 1.9, -1.2, 0.3, 0.1]
    figures, _ = measure(tmp_path, deck(errors, steps_mv=following(errors, -0.1)))
    assert figures["sign_steps"] == 0
    assert figures["wrong_sign_steps"] == 0


# compares only while RSTB is high, as in a pull-in with restarts

def rows(tmp_path):
    lines = (tmp_path / "cycles.txt").read_text().splitlines()
    return [[float(field) for field in line.split()] for line in lines[1:]]


def test_held_edges_left_out(tmp_path):
    errors = [0, 40, 70, None, None, 20, 35, None, None, 9]
    figures, log = measure(tmp_path, deck(errors, held=[3, 4, 7, 8]))
    assert "failed" not in log
    table = rows(tmp_path)
    assert [row[0] for row in table] == [1, 2, 3, 4, 5]
    assert [row[2] for row in table] == pytest.approx([40, 70, 20, 35, 9], abs=0.3)
    assert table[2][1] == pytest.approx(FIRST + 5 * PERIOD, abs=0.2e-9)
    assert figures["start_error_ps"] == pytest.approx(40, abs=0.3)


def test_held_edges_in_the_other_order(tmp_path):
    errors = [0, None, None, -30, 50, None, None, -8, 12, 3]
    measure(tmp_path, deck(errors, held=[1, 2, 5, 6]))
    assert [row[2] for row in rows(tmp_path)] == pytest.approx([-30, 50, -8, 12, 3], abs=0.3)


def test_without_the_gate_every_edge_is_compared(tmp_path):
    errors = [0, 40, 70, None, None, 20, 35, None, None, 9]
    measure(tmp_path, deck(errors))
    table = rows(tmp_path)
    assert [row[0] for row in table] == [1, 2, 3, 4, 5, 6, 7, 8, 9]
    assert table[2][2] > 1000


def test_missing_rstb_fails(tmp_path):
    text = deck(ERRORS, held=[]).replace("Vrstb RSTB", "Vrstb RSTBX")
    figures, log = measure(tmp_path, text)
    assert "failed" in log or "Error" in log
    assert "lock_error_ps" not in figures
