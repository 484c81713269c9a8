"""Known-answer tests of the agree bench's figures and readers."""

import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import agree  # noqa: E402
import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    return os.path.join(CASES, name)


# codes and start points

def test_table_icp_picks_the_band_group():
    # word 1B4E: groups 0 to 7 are 10 11 00 01 11 10 01 00
    package = case("agree_icp_pkg.sv")
    assert [agree.table_icp(band, 16, package) for band in (0, 8, 16, 24, 32, 40, 48, 56)] == \
        [2, 3, 0, 1, 3, 2, 1, 0]
    assert agree.table_icp(15, 16, package) == 3
    assert agree.table_icp(7, 12, package) == 3
    assert agree.table_icp(7, 20, package) == 0


def test_table_icp_of_the_logic():
    package = os.path.join(ROOT, "rtl", "jurtick_pkg.sv")
    # the bands of ss, tt and ff at N = 16
    assert agree.table_icp(8, 16, package) == 2
    assert agree.table_icp(20, 16, package) == 0
    assert agree.table_icp(47, 16, package) == 0


def test_table_icp_without_the_word_fails():
    with pytest.raises(agree.AgreeError):
        agree.table_icp(8, 16, case("agree_preset.inc"))


def test_preset_value_by_corner():
    with open(case("agree_preset.inc")) as handle:
        text = handle.read()
    assert agree.preset_value(text, "band", 1.2) == 7
    assert agree.preset_value(text, "band", 0.8) == 48
    assert agree.preset_value(text, "band", 1.0) == 20
    assert agree.preset_value(text, "vctrl_lock", 0.8) == pytest.approx(0.3797)
    assert agree.preset_value(text, "trim", 1.2) == 39
    with pytest.raises(agree.AgreeError):
        agree.preset_value(text, "icp", 1.0)
    with pytest.raises(agree.AgreeError):
        agree.preset_value(text, "ratio", 1.0)
    with pytest.raises(agree.AgreeError):
        agree.preset_value(text, "band", float("nan"))


def ring_params():
    # period 250 ps at 0.35 V on band 0, 10 ps more for each fF of load, and
    # 50 ps shorter for each 0.2 V higher
    return {"RING_A": [250.0, -50.0, 0.0, 0.0], "RING_B": [10.0, 0.0, 0.0, 0.0],
            "RING_VMID": 0.35, "RING_VSPAN": 0.2, "BANK_LOAD_FF": [1.0, 2.0, 4.0, 8.0, 16.0, 32.0],
            "VDD_V": 0.7}


def test_lock_point_moves_by_what_the_fit_misses_on_the_preset_band():
    params = ring_params()
    # band 1 (10 fF more) locks at 0.39 V in the fit, band 0 at 0.35 V
    vctrl, offset = agree.lock_point(params, 1, (0, 0.344))
    assert offset == pytest.approx(-0.006, abs=1e-6)
    assert vctrl == pytest.approx(0.384, abs=1e-6)
    vctrl, offset = agree.lock_point(params, 0, (1, 0.395))
    assert vctrl == pytest.approx(0.355, abs=1e-6)


def test_lock_point_outside_the_range_fails():
    with pytest.raises(agree.AgreeError):
        agree.lock_point(ring_params(), 63, (0, 0.35))


def test_model_scale_puts_the_band_at_the_target():
    params = ring_params()
    assert agree.model_scale(params, 0, 0.35) == pytest.approx(1.0)
    assert agree.model_scale(params, 1, 0.35) == pytest.approx(260.0 / 250.0)
    assert agree.model_scale(params, 0, 0.35, 0.05) == pytest.approx(1.05)
    period = fit.ring_period(0.35, 1, {"a": params["RING_A"], "b": params["RING_B"], "vmid": 0.35,
                                       "vspan": 0.2, "loads": params["BANK_LOAD_FF"]})
    assert period / agree.model_scale(params, 1, 0.35) == pytest.approx(250.0)


# decks

def edges(source):
    values = source[source.index("(") + 1:source.rindex(")")].split()
    return [(float(values[k]) * 1e12, values[k + 1]) for k in range(0, len(values), 2)]


def test_reference_source_steps_the_chosen_edges():
    source = agree.reference_source(4000.0, 4, lambda k: 15.0 if 1 <= k < 3 else 0.0)
    assert source.startswith("Vrefs REFS 0 pwl(")
    points = edges(source)
    rises = [at for (at, level), (_, before) in zip(points[1:], points) if level == "{vdd}" and before == "0"]
    starts = [rise - agree.EDGE_PS for rise in rises]
    assert starts == pytest.approx([1200.0, 5215.0, 9215.0, 13200.0])
    falls = [at for (at, level), (_, before) in zip(points[1:], points) if level == "0" and before == "{vdd}"]
    assert [fall - agree.EDGE_PS - start for fall, start in zip(falls, starts)] == pytest.approx([2000.0] * 4)
    times = [at for at, _ in points]
    assert times == sorted(times)


def test_reference_source_of_another_period():
    points = edges(agree.reference_source(4200.0, 2, lambda k: 0.0))
    assert points[5][0] - points[1][0] == pytest.approx(4200.0)


def test_read_cycles_known():
    rows = agree.read_cycles(case("agree_cycles_ok.txt"))
    assert [row[0] for row in rows] == [1, 2, 3]
    assert rows[1][2] == pytest.approx(1.20)
    assert rows[2][3] == pytest.approx(0.33745)


@pytest.mark.parametrize("name", ["agree_cycles_short.txt", "agree_cycles_garbled.txt",
                                  "no_such_file.txt"])
def test_read_cycles_refuses_a_bad_file(name):
    with pytest.raises(agree.AgreeError):
        agree.read_cycles(case(name), least=3)


# model runs

def test_parse_model_known():
    with open(case("agree_model_ok.log")) as handle:
        rows = agree.parse_model(handle.read(), "cycle", 3)
    assert rows[1] == (1, pytest.approx(-16.272), pytest.approx(0.33199))


def test_parse_model_refuses_a_cut_run():
    with open(case("agree_model_cut.log")) as handle:
        text = handle.read()
    with pytest.raises(agree.AgreeError):
        agree.parse_model(text, "cycle", 3)
    with pytest.raises(agree.AgreeError):
        agree.parse_model(text, "cycle", 2)
    with pytest.raises(agree.AgreeError):
        agree.parse_model("cycle 0 error x vctrl 0.3\n", "cycle", 1)


# figures

def test_step_error_pct_in_both_orders():
    transistor = [-15.0, 3.0, 2.4, 1.9]
    model = [-15.0, 2.7, 2.2, 1.8]
    assert agree.step_error_pct(transistor, model, 15.0) == pytest.approx(2.0)
    assert agree.step_error_pct(model, transistor, 15.0) == pytest.approx(2.0)
    # a response twice the other's is far out
    doubled = [2 * value for value in model]
    assert agree.step_error_pct(doubled, model, 15.0) == pytest.approx(100.0)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct(transistor, model[:3], 15.0)
    with pytest.raises(agree.AgreeError):
        agree.step_error_pct([], [], 15.0)


def second_order(late, early, steady=-0.4, start=(0.0, 2.0), step=15.0, step_at=5, back_at=12, count=19):
    """Compares of a loop with a carry: e[k] = r[k] + c e[k-1] + u[k] and u[k+1] = u[k] - G e[k],
    REF coming step late from step_at and back at back_at, (G, c) of the late side from the
    first step and of the early side from the second. start: the deviation and frequency
    error before compare 0."""
    errors, (previous, frequency) = [], start
    gain, carry = late
    for k in range(count):
        jump = -step if k == step_at else (step if k == back_at else 0.0)
        if k == back_at:
            gain, carry = early
        error = jump + carry * previous + frequency
        errors.append(steady + error)
        frequency -= gain * error
        previous = error
    return errors


@pytest.mark.parametrize("late, early", [((0.3, 0.28), (0.15, 0.0)), ((0.15, 0.0), (0.3, 0.28)),
                                         ((0.12, 0.1), (0.12, 0.1))])
def test_step_gains_recover_each_sign(late, early):
    found_late, found_early, steady, rms = agree.step_gains(second_order(late, early), 5, 12, 1)
    for (gain, carry), found in ((late, found_late), (early, found_early)):
        assert found[:2] == (pytest.approx(gain, abs=1e-6), pytest.approx(carry, abs=1e-6))
        assert found[2:] == (pytest.approx(agree.fit.loop_bandwidth_mhz(gain, carry)[0], rel=1e-6),
                             agree.fit.loop_roots(gain, carry)[1])
    assert steady == pytest.approx(-0.4, abs=1e-6) and rms < 1e-6


def test_step_gains_refuse_a_flat_or_short_run():
    with pytest.raises(agree.AgreeError):
        agree.step_gains([0.0] * 19, 5, 12, 1)
    with pytest.raises(agree.AgreeError):
        agree.step_gains(second_order((0.2, 0.1), (0.2, 0.1), count=15), 5, 12, 1)
    with pytest.raises(agree.AgreeError):
        agree.step_gains(second_order((0.2, 0.1), (0.2, 0.1)), 5, 12, 3)    # one compare of the lock


@pytest.mark.parametrize("late, early", [((0.2, 0.05), (0.1, 0.0)), ((0.1, 0.0), (0.2, 0.05))])
def test_step_gains_fix_the_steady_error_from_a_settling_lock(late, early):
    # the lock before the step still settling from the late side, as at ss
    errors = second_order(late, early, steady=1.2, start=(0.0, 2.0))
    found_late, found_early, steady, _ = agree.step_gains(errors, 5, 12, 1)
    assert steady == pytest.approx(1.2, abs=1e-6)
    assert found_late[0] == pytest.approx(late[0], abs=1e-6) and found_early[0] == pytest.approx(early[0], abs=1e-6)


def test_step_response_removes_the_settling():
    sides = ((0.25, 0.1), (0.15, 0.1))
    settled = second_order(*sides, start=(0.0, 0.0))
    settling = second_order(*sides, start=(3.0, 1.0))
    from_settled = agree.step_response(settled, 5, *sides, -0.4)
    from_settling = agree.step_response(settling, 5, *sides, -0.4)
    assert from_settled[0] == pytest.approx(-15.0)
    # the compare after a REF step holds c of it less the pump's kick, G of it
    assert from_settled[1] == pytest.approx(-15.0 * (0.1 - 0.25))
    # with one side's (G, c) throughout the settling comes off exactly
    same = ((0.2, 0.1), (0.2, 0.1))
    assert agree.step_response(second_order(*same, start=(3.0, 1.0)), 5, *same, -0.4) == pytest.approx(
        agree.step_response(second_order(*same, start=(0.0, 0.0)), 5, *same, -0.4), abs=1e-9)
    # the sides differ here, so the two don't add exactly: within 1% of the step
    assert from_settling == pytest.approx(from_settled, abs=0.15)
    assert len(from_settled) == 14
    with pytest.raises(agree.AgreeError):
        agree.step_response(settled, 0, *sides, -0.4)


def test_pull_cycles_first_inside_win():
    assert agree.pull_cycles([-180.0, -250.0, -31.0, -29.0, 10.0], -30.0, 30.0) == 4
    assert agree.pull_cycles([120.0, 30.0, 29.5], -30.0, 30.0) == 3
    assert agree.pull_cycles([-180.0, -30.0, 30.0], -30.0, 30.0) is None
    assert agree.pull_cycles([], -30.0, 30.0) is None


def test_bandwidth_rows_take_the_smaller_and_larger_in_both_orders():
    slow, fast = (0.0957, 0.0, 4.0, False), (0.29, 0.28, 25.3, True)
    assert agree.bandwidth_rows(fast, slow) == (4.0, 25.3, 1)
    assert agree.bandwidth_rows(slow, fast) == (4.0, 25.3, 1)
    assert agree.bandwidth_rows(slow, slow) == (4.0, 4.0, 0)
    assert agree.bandwidth_rows(fast, fast) == (25.3, 25.3, 2)


def test_pull_in_figure_is_the_slower_start_in_both_orders():
    assert agree.pull_in_figure({"fast": 12, "slow": 30}) == 30
    assert agree.pull_in_figure({"fast": 30, "slow": 12}) == 30
    assert agree.pull_in_figure({"fast": 12, "slow": None}) is None
    assert agree.pull_in_figure({"fast": None, "slow": 12}) is None
    assert agree.pull_in_figure({}) is None


def test_child_cpu_counts():
    before = agree.child_cpu()
    assert before >= 0 and math.isfinite(before)


def test_read_figure_takes_the_last_value():
    text = "vctrl_after_ramp = 0.3339\nnoise\nvctrl_after_ramp = 0.33386 \n"
    assert agree.read_figure(text, "vctrl_after_ramp") == pytest.approx(0.33386)


@pytest.mark.parametrize("text", ["", "vctrl_after_ramp = nan?\n", "vctrl_after = 0.3\n",
                                  "x vctrl_after_ramp = 0.3\n"])
def test_read_figure_refuses_a_missing_or_garbled_value(text):
    with pytest.raises(agree.AgreeError):
        agree.read_figure(text, "vctrl_after_ramp")
