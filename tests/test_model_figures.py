"""Known-answer tests of the model bench's figures and block measurements."""

import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench", "model"))
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import run  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# loop figures

def speed_steps(late, early, steady=-0.4, shift_ps=8.0):
    """The model run's compares, cycles -10 to 79: the ring sped up at cycle 0 and
    back at 40, with (G, c) of the early side after the first and the late after
    the second."""
    errors, previous, frequency = [], 0.0, 0.0
    gain, carry = early
    for cycle in range(-10, 80):
        error = carry * previous + frequency
        errors.append((cycle, steady + error))
        frequency -= gain * error
        if cycle == 0:
            frequency -= shift_ps
        if cycle == 40:
            frequency += shift_ps
            gain, carry = late
        previous = error
    return errors


@pytest.mark.parametrize("late, early", [((0.12, 0.0), (0.2, 0.1)), ((0.2, 0.1), (0.12, 0.0)),
                                         ((0.3, 0.36), (0.15, 0.3))])
def test_step_roots_recover_each_side(late, early):
    found = run.step_roots(speed_steps(late, early), 0, 40)
    for (gain, carry), (fitted_gain, fitted_carry, mhz, ringing) in zip((late, early), found):
        assert (fitted_gain, fitted_carry) == (pytest.approx(gain, abs=1e-6), pytest.approx(carry, abs=1e-6))
        assert (mhz, ringing) == (pytest.approx(run.fit.loop_bandwidth_mhz(gain, carry)[0], rel=1e-6),
                                  run.fit.loop_roots(gain, carry)[1])


def test_step_roots_refuse_a_short_or_unstepped_response():
    errors = speed_steps((0.12, 0.0), (0.2, 0.1))
    with pytest.raises(run.BenchError):
        run.step_roots(errors[:53], 0, 40)
    with pytest.raises(run.BenchError):
        run.step_roots(errors[20:], 0, 40)
    with pytest.raises(run.BenchError):
        run.step_roots([(cycle, 0.0) for cycle, _ in errors], 0, 40)


def test_worst_in_both_orders_and_missing():
    assert run.worst([1.2, 3.4, 2.0]) == 3.4
    assert run.worst([3.4, 1.2]) == 3.4
    assert run.worst([1.2, 3.4]) == 3.4
    with pytest.raises(run.BenchError):
        run.worst([])
    with pytest.raises(run.BenchError):
        run.worst([1.0, None])
    with pytest.raises(run.BenchError):
        run.worst([1.0, float("nan")])


def linear_params(slope_fc_per_ps=0.04, period_slope=-50.0):
    """A ring whose period is 250 ps at 0.35 V, falling 50 ps a volt, and a linear pump."""
    errors = [-200.0, -50.0, -10.0, 0.0, 10.0, 50.0, 200.0]
    return {
        "RING_A": [250.0, period_slope * 0.2, 0.0, 0.0], "RING_B": [10.0, 0.0, 0.0, 0.0],
        "RING_VMID": 0.35, "RING_VSPAN": 0.2, "BANK_LOAD_FF": [0.17, 0.34, 0.68, 1.36, 2.72, 5.44],
        "VPRE_V": 0.35, "VDD_V": 0.7, "CF_FF": 500.0,
        "PUMP_VCTRL_V": [0.15, 0.35, 0.55], "PUMP_ERROR_PS": errors,
        "PUMP_CHARGE_FC": [[slope_fc_per_ps * e for e in errors]] * 3,
        "PUMP_DOWN_UA": [40.0] * 3, "PUMP_UP_UA": [40.0] * 3,
        "TRIM_LOW": [0.7] * 3, "TRIM_HIGH": [1.3] * 3,
        "PUMP_ZERO_FC": [[0.0] * 3] * 4, "PUMP_DOWN_WIDTH_PS": [20.0] * 3, "PUMP_UP_WIDTH_PS": [20.0] * 3,
        "ICP_GAIN": [[0.7] * 3, [1.0] * 3, [1.4] * 3, [2.0] * 3],
        "CARRY_PERIOD_PS": [250.0], "CARRY_PS": [[0.0] * 7],
    }


def test_loop_gain_of_a_linear_loop():
    params = linear_params()
    # K_rel = 50/250 = 0.2 per volt; G = 4000 * 0.2 * 0.04 / 500 = 0.064
    assert run.loop_gain(params, 0, 0.35, 1, 32) == pytest.approx(0.064, rel=1e-4)
    assert run.loop_gain(params, 0, 0.35, 3, 32) == pytest.approx(0.128, rel=1e-4)
    assert run.loop_gain(params, 0, 0.35, 0, 32) == pytest.approx(0.0448, rel=1e-4)


def test_loop_gain_sign_follows_the_pump():
    params = linear_params(slope_fc_per_ps=-0.04)
    assert run.loop_gain(params, 0, 0.35, 1, 32) < 0


def test_trim_moves_only_the_down_side():
    params = linear_params()
    at_32 = run.pump_charge(params, -50.0, 0.35, 1, 32)
    at_63 = run.pump_charge(params, -50.0, 0.35, 1, 63)
    # DN gains 0.6 * 31/63 of 40 uA over 50 ps and its 20 ps width at zero error
    assert at_63 - at_32 == pytest.approx(-0.6 * 31 / 63 * 40 * 70 * 1e-3, rel=1e-6)
    assert run.pump_charge(params, 50.0, 0.35, 1, 63) - run.pump_charge(params, 50.0, 0.35, 1, 32) \
        == pytest.approx(-0.6 * 31 / 63 * 40 * 20 * 1e-3, rel=1e-6)


def test_each_icp_code_carries_its_own_charge_at_zero_error():
    params = linear_params()
    # 0.04 fC/ps at ICP 01; codes 00 to 11 read -0.02, 0.06, 0.23 and 0.52 fC at zero error
    params["PUMP_ZERO_FC"] = [[-0.02] * 3, [0.06] * 3, [0.23] * 3, [0.52] * 3]
    for icp, (gain, zero) in enumerate(((0.7, -0.02), (1.0, 0.06), (1.4, 0.23), (2.0, 0.52))):
        assert run.pump_charge(params, 0.0, 0.35, icp, 32) == pytest.approx(zero, abs=1e-12)
        assert run.pump_charge(params, 10.0, 0.35, icp, 32) == pytest.approx(zero + gain * 0.4, rel=1e-9)
        assert run.pump_charge(params, -10.0, 0.35, icp, 32) == pytest.approx(zero - gain * 0.4, rel=1e-9)
    # the zero-error charge moves the lock point but not the slope
    assert run.loop_gain(params, 0, 0.35, 2, 32) == pytest.approx(0.064 * 1.4, rel=1e-4)
    # between the levels the charge at zero error is interpolated in VCTRL
    params["PUMP_ZERO_FC"][2] = [0.1, 0.2, 0.4]
    assert run.pump_charge(params, 0.0, 0.25, 2, 32) == pytest.approx(0.15, rel=1e-9)
    assert run.pump_charge(params, 0.0, 0.45, 2, 32) == pytest.approx(0.3, rel=1e-9)


def start_error(params, ratio, scale, shift):
    """Relative frequency error of the ring on the search's band as SETTLE begins."""
    ring = run.ring_of(params)
    band = run.search_band(params, ratio, scale)
    period = run.fit.ring_period(run.start_vctrl(params), band, ring) / (scale * (1 + shift))
    return (4000.0 / ratio) / period - 1


def test_residual_cases_bracket_the_search_band():
    params = linear_params()
    params["RING_A"][0] = 150.0
    params["RING_B"][0] = 20.0
    for ratio in (12, 16, 20):
        band = run.search_band(params, ratio, 1.0)
        (fast, fast_scale, fast_shift, fast_residual), (slow, slow_scale, slow_shift, slow_residual) \
            = run.residual_cases(params, ratio)
        assert (fast, slow) == ("fast", "slow")
        assert run.search_band(params, ratio, fast_scale) == band
        assert run.search_band(params, ratio, slow_scale) == band
        assert run.search_band(params, ratio, fast_scale * 1.005) == band + 1
        assert run.search_band(params, ratio, slow_scale * 0.995) == band - 1
        largest = max(run.band_step(params, band - 1), run.band_step(params, band))
        assert fast_residual == pytest.approx(largest) and slow_residual == pytest.approx(-largest)
        assert start_error(params, ratio, fast_scale, fast_shift) == pytest.approx(largest, rel=1e-9)
        assert start_error(params, ratio, slow_scale, slow_shift) == pytest.approx(-largest, rel=1e-9)


def uneven_params(loads):
    # T = 100 + 40 L ps at VPRE, so at ratio 16 (250 ps) the search ends on band 2
    params = linear_params()
    params["RING_A"] = [100.0, -4.0, 0.0, 0.0]
    params["RING_B"] = [40.0, -1.6, 0.0, 0.0]
    params["BANK_LOAD_FF"] = loads
    return params


def test_residual_cases_take_the_larger_step_in_both_orders():
    # loads 1, 3, 4 on bands 1 to 3: 140, 220, 260 ps, the step below band 2 larger
    below = uneven_params([1.0, 3.0, 8.0, 16.0, 32.0, 64.0])
    assert run.search_band(below, 16, 1.0) == 2
    assert run.band_step(below, 1) == pytest.approx(220.0 / 140.0 - 1)
    assert run.residual_cases(below, 16)[0][3] == pytest.approx(220.0 / 140.0 - 1)
    # loads 2, 3, 5: 180, 220, 300 ps, the step above band 2 larger
    above = uneven_params([2.0, 3.0, 8.0, 16.0, 32.0, 64.0])
    assert run.search_band(above, 16, 1.0) == 2
    cases = run.residual_cases(above, 16)
    assert cases[0][3] == pytest.approx(300.0 / 220.0 - 1)
    assert cases[1][3] == pytest.approx(-(300.0 / 220.0 - 1))


def test_residual_cases_start_from_the_centre_tap():
    params = linear_params()
    params["RING_A"][0] = 150.0
    params["RING_B"][0] = 20.0
    at_vpre = run.residual_cases(params, 16)
    params["VCEN_V"] = 0.33
    assert run.start_vctrl(params) == 0.33
    at_centre = run.residual_cases(params, 16)
    for (name, scale, shift, residual), (_, _, shift_vpre, _) in zip(at_centre, at_vpre):
        # the ring is slower at the lower tap, so less slowing is needed, more speeding
        assert shift > shift_vpre
        assert start_error(params, 16, scale, shift) == pytest.approx(residual, rel=1e-9)
    params["BANK_LOAD_FF"] = [-1.0] * 6
    with pytest.raises(run.BenchError):
        run.residual_cases(params, 16)


def test_residual_cases_take_what_the_search_leaves_where_it_is_more():
    params = linear_params()
    params["RING_A"][0] = 150.0
    params["RING_B"][0] = 20.0
    band = run.search_band(params, 16, 1.0)
    largest = max(run.band_step(params, band - 1), run.band_step(params, band))
    assert largest < 0.02
    # a centre tap 3% below VPRE in frequency leaves the ring slow by more than a step
    # even when the next band is only just too slow, and then no shift is needed
    params["VCEN_V"] = 0.20
    (_, _, fast_shift, fast), (_, slow_scale, slow_shift, slow) = run.residual_cases(params, 16)
    assert fast == pytest.approx(largest)
    assert slow < -largest and slow_shift == pytest.approx(0.0, abs=1e-12)
    assert start_error(params, 16, slow_scale, 0.0) == pytest.approx(slow, rel=1e-9)
    # and one far above leaves it fast by more than a step
    params["VCEN_V"] = 0.50
    (_, fast_scale, fast_shift, fast), (_, _, _, slow) = run.residual_cases(params, 16)
    assert fast > largest and fast_shift == pytest.approx(0.0, abs=1e-12)
    assert slow == pytest.approx(-largest)


def test_pump_reach_in_both_orders_and_beyond_the_fit():
    params = linear_params()
    assert run.pump_reach(params, [40.0, 180.0, 95.0]) == 180.0
    assert run.pump_reach(params, [180.0, 40.0]) == 180.0
    with pytest.raises(run.BenchError):
        run.pump_reach(params, [40.0, 210.0])
    with pytest.raises(run.BenchError):
        run.pump_reach(params, [40.0, None])


def test_parse_run_reads_a_whole_log_and_refuses_a_cut_one():
    with open(os.path.join(CASES, "model_run_ok.log")) as handle:
        text = handle.read()
    result = run.parse_run(text, "ok")
    assert result["lock_ps"] == 1468000.0
    assert (result["band"], result["icp"], result["trim"]) == (25, 1, 37)
    assert result["vctrl"] == pytest.approx(0.37530)
    assert result["errors"][11] == (1, -8.082)
    assert result["reach_ps"] == pytest.approx(41.3)
    without = "\n".join(line for line in text.splitlines() if not line.startswith("reach_ps"))
    with pytest.raises(run.BenchError):
        run.parse_run(without, "no reach")
    with open(os.path.join(CASES, "model_run_cut.log")) as handle:
        with pytest.raises(run.BenchError):
            run.parse_run(handle.read(), "cut")


# block measurements

def test_crossings_of_a_known_sine():
    time = np.linspace(0, 1000, 10001)
    wave = 0.35 + 0.35 * np.sin(2 * np.pi * (time - 40.0) / 250.0)
    rises = blocks.crossings(time, wave, 0.35)
    falls = blocks.crossings(time, wave, 0.35, rising=False)
    assert np.diff(rises) == pytest.approx([250.0] * 3, abs=1e-3)
    assert falls[0] - rises[0] == pytest.approx(125.0, abs=1e-3)


def test_level_period_takes_settled_periods_only():
    edges = [np.array([100.0, 350.0, 600.0, 850.0]) + phase for phase in (0.0, 31.25, 62.5)]
    assert blocks.level_period(edges, 0.0, 900.0, 300.0) == pytest.approx(250.0)
    unsettled = [np.array([100.0, 350.0, 610.0, 870.0]), np.array([131.0, 381.0, 631.0, 881.0])]
    assert blocks.level_period(unsettled, 0.0, 900.0, 300.0) is None
    assert blocks.level_period(edges, 0.0, 900.0, 800.0) is None


def test_capacitor_values_from_the_cells(monkeypatch):
    monkeypatch.setenv("SIGNOFF_CAP_SCALE", "1.2")
    assert blocks.spice_value("{500f*cap_scale}", 1.2) == pytest.approx(600e-15)
    assert blocks.spice_value("0.17f", 1.2) == pytest.approx(0.17e-15)
    with pytest.raises(blocks.BlockError):
        blocks.spice_value("{500f*res_scale}", 1.2)
    path = os.path.join(CASES, "model_cells.spice")
    assert blocks.loop_capacitor(path) == pytest.approx(600e-15)
    assert blocks.bank_loads(path) == pytest.approx([x * 1.2e-15 for x in (0.17, 0.34, 0.68, 1.36, 2.72, 5.44)])
    with pytest.raises(blocks.BlockError):
        blocks.loop_capacitor(os.path.join(CASES, "model_blocks_truncated.json"))


def test_anchor_period_on_the_load_line():
    loads = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    # 100 ps at band 0 and 415 ps at band 63 (load 63): 5 ps a unit of load
    assert blocks.anchor_period([(0, 100.0), (63, 415.0)], loads, 30) == pytest.approx(250.0)
    assert blocks.anchor_period([(63, 415.0), (0, 100.0)], loads, 30) == pytest.approx(250.0)
    assert blocks.anchor_period([(0, 100.0), (63, 415.0)], loads, 1) == pytest.approx(105.0)


def test_predicted_bands_follow_the_load():
    loads = [1.0, 2.0, 4.0, 8.0, 16.0, 32.0]
    # period 100 ps + 5 ps a unit of load: 4000/16 = 250 ps at a load of 30
    chosen = blocks.predict_bands([(0, 100.0), (63, 415.0)], loads, 0.7)
    assert chosen[16] == 30
    assert chosen[20] == 20
    assert chosen[12] == 46


def test_residual_cases_at_the_slowest_band():
    params = linear_params()
    params["RING_A"][0] = 150.0
    params["RING_B"][0] = 5.0
    assert run.search_band(params, 12, 1.0) == 63
    cases = run.residual_cases(params, 12)
    assert [name for name, _, _, _ in cases] == ["fast", "slow"]
    for name, scale, shift, residual in cases:
        assert run.search_band(params, 12, scale) == 62
    assert cases[0][3] == pytest.approx(max(run.band_step(params, 61), run.band_step(params, 62)))


def test_icp_table_centres_the_bandwidth_in_the_rows():
    params = linear_params()
    # period (150 + 20 L)(1 - 0.04 x): K_rel near 0.2 per volt in every band, so
    # G by code is near 0.045, 0.064, 0.090 and 0.128 (1.8 to 5.4 MHz), and only
    # ICP 11 is inside 4 to 16 MHz
    params["RING_A"] = [150.0, -6.0, 0.0, 0.0]
    params["RING_B"] = [20.0, -0.8, 0.0, 0.0]
    table = run.icp_table(params, 0.15, 0.55)
    used = [entry for row in table.values() for entry in row if entry]
    assert used and all(entry["icp"] == 3 for entry in used)
    # three times the charge gives 5.7 to 19 MHz by code, and ICP 01 sits furthest inside
    params["PUMP_CHARGE_FC"] = [[3 * charge for charge in row] for row in params["PUMP_CHARGE_FC"]]
    table = run.icp_table(params, 0.15, 0.55)
    used = [entry for row in table.values() for entry in row if entry]
    assert used and all(entry["icp"] == 1 for entry in used)
    # each ratio's bands sit in the groups of the bands its search ends on
    for ratio, row in table.items():
        band = run.search_band(params, ratio, 1.0)
        assert row[band // 8] is not None


def test_pump_dc_table_and_its_failures():
    table = blocks.read_pump_dc(os.path.join(CASES, "model_pumpdc_ok.txt"))
    assert table["vpre"] == pytest.approx(0.388726)
    assert table["vcen"] == pytest.approx(0.369326)
    assert table["up1"][1] == pytest.approx(3.7667e-5)
    assert table["trim631"][0] == pytest.approx(3.25206e-5)
    for name in ("model_pumpdc_cut.txt", "model_pumpdc_garbled.txt", "model_pumpdc_absent.txt",
                 "model_pumpdc_no_vcen.txt"):
        with pytest.raises(blocks.BlockError):
            blocks.read_pump_dc(os.path.join(CASES, name))


def test_wave_file_must_be_whole(tmp_path):
    good = tmp_path / "ring.txt"
    rows = [f"{k * 1e-12:.3e} {0.1 * k:.3f} {k * 1e-12:.3e} {0.7 - 0.1 * k:.3f}" for k in range(20)]
    good.write_text("\n".join(rows) + "\n")
    time, waves = blocks.read_columns(str(good), ["a", "b"])
    assert waves["b"][3] == pytest.approx(0.4)
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(str(good), ["a", "b", "c"])
    with pytest.raises(blocks.BlockError):
        blocks.read_columns(str(tmp_path / "none.txt"), ["a"])


# injection window on made-up waves: in the injection level the window opens
# 30 ps before the ring's edge at the pins and closes 60 ps after it, and the
# REF split takes 24 ps, so REF is inside from 54 ps early to 36 ps late

def pulses(time, rises, width):
    wave = np.zeros_like(time)
    for rise in rises:
        wave[(time >= rise) & (time < rise + width)] = 0.7
    return wave


def window_waves(split=24.0, open_=30.0, close=60.0, with_seli=True, second_ref=True):
    period, leg, backup = 200.0, 80.0, 70.0
    time = np.arange(0.0, 3000.0, 0.5)
    # level 0, free-running, up to 1600 ps; the window is shut there. The
    # releasing REF edge at 300 ps meets a held ring, and its delays are 32 ps
    # longer than on the second edge at 800 ps, which the window must use.
    injected = [1600.0 + 100.0 + k * (period + backup) for k in range(5)]
    ring_edges = [edge - leg for edge in injected]
    seli = [edge - open_ for edge in ring_edges]
    refs = [300.0, 800.0] if second_ref else [300.0]
    waves = {
        "ref": pulses(time, refs, 100.0),
        "refg": pulses(time, [300.0 + leg + 32.0, 800.0 + leg][:len(refs)], 100.0),
        "gp": pulses(time, [300.0 + split + 32.0, 800.0 + split][:len(refs)], 100.0),
        "gn": 0.7 - pulses(time, [300.0 + split + 32.0, 800.0 + split][:len(refs)], 100.0),
        "fbg": pulses(time, injected, 50.0),
        "seli": pulses(time, seli if with_seli else [], open_ + close),
    }
    bounds = [0.0, 1600.0, 3000.0]
    return time, waves, bounds, [period, period + backup]


def test_injection_window_carries_seli_to_the_ref_input():
    time, waves, bounds, periods = window_waves()
    window = blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)
    assert window["ref_split_ps"] == pytest.approx(24.0, abs=1.0)
    assert window["ref_leg_ps"] == pytest.approx(80.0, abs=1.0)
    assert window["sel_early_ps"] == pytest.approx(54.0, abs=1.5)
    assert window["sel_late_ps"] == pytest.approx(36.0, abs=1.5)
    assert window["window_ps"] == pytest.approx(90.0, abs=1.0)
    assert window["backup_ps"] == pytest.approx(70.0, abs=0.1)
    # a window that opens after the ring's edge gives a negative early range,
    # and a longer split moves both ends the same way
    time, waves, bounds, periods = window_waves(split=10.0, open_=-20.0, close=70.0)
    window = blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)
    assert window["sel_early_ps"] == pytest.approx(-10.0, abs=1.5)
    assert window["sel_late_ps"] == pytest.approx(60.0, abs=1.5)


def test_injection_window_skips_the_supply_ramp():
    # a REF bump during the supply ramp is not the release edge
    time, waves, bounds, periods = window_waves()
    waves["ref"] = np.maximum(waves["ref"], pulses(time, [100.0], 30.0))
    window = blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)
    assert window["ref_leg_ps"] == pytest.approx(80.0, abs=1.0)
    assert window["sel_early_ps"] == pytest.approx(54.0, abs=1.5)


def test_injection_window_longer_than_the_free_period():
    # the window spans more than the free-running period but less than the
    # injected one, as the backup edge stretches each cycle
    time, waves, bounds, periods = window_waves(open_=100.0, close=120.0)
    window = blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)
    assert window["window_ps"] == pytest.approx(220.0, abs=1.0)
    assert window["sel_late_ps"] == pytest.approx(96.0, abs=1.5)


def test_injection_window_needs_a_second_ref_edge():
    time, waves, bounds, periods = window_waves(second_ref=False)
    with pytest.raises(blocks.BlockError):
        blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)


def test_injection_window_needs_the_window():
    time, waves, bounds, periods = window_waves(with_seli=False)
    with pytest.raises(blocks.BlockError):
        blocks.injection_window(time, waves, 0.35, bounds, 0, 1, periods)


def test_pump_slots_stretch_for_large_errors():
    # errors up to 200 ps keep 900 ps slots; 500 ps ones leave 500 ps between compares
    ref, stop = blocks.slot_edges([0.0, 200.0, -200.0, 500.0, -500.0, 10.0], 900.0, 600.0)
    assert ref == pytest.approx([600.0, 1500.0, 2400.0, 3300.0, 4800.0, 5700.0])
    assert stop == pytest.approx(6600.0)
    # an early ring edge first: the ring's edge still comes after first_ps
    ref, stop = blocks.slot_edges([-500.0, 500.0], 900.0, 600.0)
    assert ref == pytest.approx([1100.0, 2000.0])
    assert stop == pytest.approx(3000.0)
    # REF edges a slot apart, no two ring edges closer than 500 ps, and
    # 500 ps from one compare's later edge to the next one's earlier edge
    for errors in ([500.0, -500.0, 200.0, -200.0], [-500.0, 500.0, -200.0, 200.0]):
        ref, _ = blocks.slot_edges(errors, 900.0, 600.0)
        ring = [edge + error for edge, error in zip(ref, errors)]
        assert min(np.diff(ref)) >= 900.0 and min(np.diff(ring)) >= 500.0
        later = [max(a, b) for a, b in zip(ref, ring)]
        earlier = [min(a, b) for a, b in zip(ref, ring)]
        assert min(np.array(earlier[1:]) - np.array(later[:-1])) >= 500.0 - 1e-9


def uneven_pump(late_slope, early_slope):
    params = linear_params()
    params["PUMP_CHARGE_FC"] = [[(late_slope if e > 0 else early_slope) * e
                                 for e in params["PUMP_ERROR_PS"]]] * 3
    return params


def test_sign_gains_follow_each_side_of_the_pump_in_both_orders():
    # K_rel 0.2 per volt: G = 4000 * 0.2 * slope / 500
    late, early = run.sign_gains(uneven_pump(0.05, 0.03), 0, 0.35, 1, 32, 0.0)
    assert (late, early) == (pytest.approx(0.08, rel=1e-6), pytest.approx(0.048, rel=1e-6))
    late, early = run.sign_gains(uneven_pump(0.03, 0.05), 0, 0.35, 1, 32, 0.0)
    assert (late, early) == (pytest.approx(0.048, rel=1e-6), pytest.approx(0.08, rel=1e-6))
    # about a steady error of +10 ps both slopes are the late side's
    late, early = run.sign_gains(uneven_pump(0.05, 0.03), 0, 0.35, 1, 32, 10.0)
    assert late == pytest.approx(0.08, rel=1e-6) and early == pytest.approx(0.08, rel=1e-6)
    # the symmetric slope reads in between
    assert run.loop_gain(uneven_pump(0.05, 0.03), 0, 0.35, 1, 32) == pytest.approx(0.064, rel=1e-6)


# carry of partial injection

def carried(params, late_slope, early_slope, offset=0.0, periods=(250.0,)):
    params["CARRY_PERIOD_PS"] = list(periods)
    params["CARRY_PS"] = [[offset + (late_slope if e > 0 else early_slope) * e
                           for e in run.fit.CARRY_ERRORS_PS]] * len(periods)
    return params


def test_carry_slopes_each_side_in_both_orders():
    late, early = run.carry_slopes(carried(linear_params(), 0.0, 0.2, offset=5.0), 250.0, 0.0)
    assert (late, early) == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.2, rel=1e-6))
    late, early = run.carry_slopes(carried(linear_params(), 0.2, 0.0, offset=5.0), 250.0, 0.0)
    assert (late, early) == (pytest.approx(0.2, rel=1e-6), pytest.approx(0.0, abs=1e-9))


def test_sign_roots_take_each_side_of_pump_and_carry():
    # pump G 0.08 late and 0.048 early; a carry of 0.2 on the early side only
    params = carried(uneven_pump(0.05, 0.03), 0.0, 0.2)
    (pump_late, carry_late, late, ring_late), (pump_early, carry_early, early, ring_early) = \
        run.sign_roots(params, 0, 0.35, 1, 32, 0.0, 250.0)
    assert (ring_late, ring_early) == (False, False)
    assert (pump_late, pump_early) == (pytest.approx(0.08, rel=1e-6), pytest.approx(0.048, rel=1e-6))
    assert (carry_late, carry_early) == (pytest.approx(0.0, abs=1e-9), pytest.approx(0.2, rel=1e-6))
    # fref ln(1/0.92)/2 pi, and z^2 - (1 + 0.2 - 0.048) z + 0.2 = 0 with larger root 0.9569
    assert late == pytest.approx(250.0 * math.log(1 / 0.92) / (2 * math.pi), rel=1e-6)
    root = 0.5 * (1.152 + math.sqrt(1.152 ** 2 - 0.8))
    assert early == pytest.approx(250.0 * math.log(1 / root) / (2 * math.pi), rel=1e-6)
    # the carry on the other side moves the other bandwidth
    params = carried(uneven_pump(0.05, 0.03), 0.2, 0.0)
    (_, _, late_other, _), (_, _, early_other, _) = run.sign_roots(params, 0, 0.35, 1, 32, 0.0, 250.0)
    assert early_other == pytest.approx(250.0 * math.log(1 / 0.952) / (2 * math.pi), rel=1e-6)
    assert late_other > late


def test_sign_roots_of_a_ringing_loop():
    # pump G 0.64 with a carry of 0.36 on both sides: complex roots of size 0.6
    params = carried(linear_params(slope_fc_per_ps=0.4), 0.36, 0.36)
    cases = run.sign_roots(params, 0, 0.35, 1, 32, 0.0, 250.0)
    for pump, carry, mhz, ringing in cases:
        assert pump == pytest.approx(0.64, rel=1e-6) and ringing
        assert mhz == pytest.approx(250.0 * math.log(1 / 0.6) / (2 * math.pi), rel=1e-6)
    # and the ICP table never picks a code that rings
    params["RING_A"] = [150.0, -6.0, 0.0, 0.0]
    params["RING_B"] = [20.0, -0.8, 0.0, 0.0]
    for row in run.icp_table(params, 0.15, 0.55).values():
        for entry in row:
            if entry and entry["icp"] is not None:
                assert entry["spans"][entry["icp"]][2] == 0


def test_sign_roots_refuse_an_unstable_loop():
    params = carried(linear_params(slope_fc_per_ps=1.6), 0.0, 0.0)
    with pytest.raises(run.BenchError):
        run.sign_roots(params, 0, 0.35, 1, 32, 0.0, 250.0)


def test_icp_table_raises_its_code_less_with_a_carry():
    params = linear_params()
    params["RING_A"] = [150.0, -6.0, 0.0, 0.0]
    params["RING_B"] = [20.0, -0.8, 0.0, 0.0]
    params["PUMP_CHARGE_FC"] = [[2 * charge for charge in row] for row in params["PUMP_CHARGE_FC"]]
    plain = [entry for row in run.icp_table(params, 0.15, 0.55).values() for entry in row if entry]
    params = carried(params, 0.15, 0.15, periods=(100.0, 1000.0))
    heavy = [entry for row in run.icp_table(params, 0.15, 0.55).values() for entry in row if entry]
    assert all(a["icp"] > b["icp"] for a, b in zip(plain, heavy))


# carry samples on made-up edges: the ring's free period is 250 ps, and stage 1
# passes each REF edge 5 ps late, less 0.2 of the error where the ring is early

def landing(error):
    return 5.0 + 0.2 * min(error, 0.0)


def landing_late(error):
    return 5.0 + 0.2 * max(error, 0.0)


def carry_waves(period=250.0, drop=None, leg=80.0, fbg_count=None, lands=landing, refg_drop=None,
                refg_extra=None):
    carry = blocks.carry_edges(1000.0, period - 1.5)
    # REF follows its drive 12 ps later, and the PFD sees it a leg later at REFG
    ref = [edge + 12.0 for edge in carry]
    # first due edge 3 ps after the REF edge that releases the ring, and the
    # ring free for a period between REF edges
    fbg = [ref[0] + leg + 3.0]
    for k in range(1, len(ref)):
        error = fbg[-1] - ref[k - 1] - leg
        fbg.append(ref[k - 1] + leg + lands(error) + 2 * period)
    refg = [edge + leg + (refg_extra(k) if refg_extra else 0.0) for k, edge in enumerate(ref)]
    if drop is not None:
        del ref[drop]
    if refg_drop is not None:
        del refg[refg_drop]
    time = np.arange(0.0, carry[-1] + 600.0, 0.1)
    shown = fbg[:fbg_count] if fbg_count else fbg
    waves = {"ref": pulses(time, ref, 0.8 * period), "refg": pulses(time, refg, 0.8 * period),
             "fbg": pulses(time, shown, 0.25 * period)}
    return time, waves, carry


def test_carry_samples_recover_the_landing():
    time, waves, carry = carry_waves()
    samples = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    assert len(samples) == len(blocks.CARRY_TARGETS_PS) + 1
    for error, landed in samples:
        assert landed == pytest.approx(landing(error), abs=0.3)
    errors = [error for error, _ in samples]
    # targets about the 5 ps landing plus 3 ps of drift, both signs
    assert max(errors) > 40 and min(errors) < -30
    # a free period read 1 % long shows as a carry everywhere, twice over
    wrong = blocks.carry_samples(time, waves, 0.35, carry, 252.5)
    assert all(abs(landed - landing(error) + 5.0) < 0.3 for error, landed in wrong)


def test_carry_samples_take_the_leg_on_the_acquiring_edges():
    time, waves, carry = carry_waves()
    samples = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    # REFG 10 ps later than the leg the ring was placed by, or 6 ps sooner:
    # every error and landing moves by as much, and the carry's slope stays
    for extra in (10.0, -6.0):
        time, waves, carry = carry_waves(refg_extra=lambda k: extra)
        shifted = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
        assert len(shifted) == len(samples)
        for (error, landed), (moved, moved_landing) in zip(samples, shifted):
            assert moved == pytest.approx(error - extra, abs=0.2)
            assert moved_landing == pytest.approx(landed - extra, abs=0.2)
    # 30 ps more on the releasing edge, where the replica's ring inputs are
    # held, and 4 ps more on the carry edges, leave the samples as they were
    time, waves, carry = carry_waves(refg_extra=lambda k: 30.0 if k == 0 else (4.0 if k > 2 else 0.0))
    same = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    for (error, landed), (again, again_landing) in zip(samples, same):
        assert again == pytest.approx(error, abs=0.2)
        assert again_landing == pytest.approx(landed, abs=0.2)
    # the two acquiring edges are averaged: 2 and 6 ps more read as 4
    time, waves, carry = carry_waves(refg_extra=lambda k: {1: 2.0, 2: 6.0}.get(k, 0.0))
    averaged = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    for (error, _), (moved, _) in zip(samples, averaged):
        assert moved == pytest.approx(error - 4.0, abs=0.2)


def test_carry_samples_keep_the_side_of_the_carry():
    # the same carry on the late side instead reads on the late side only
    time, waves, carry = carry_waves(lands=landing_late)
    samples = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    for error, landed in samples:
        assert landed == pytest.approx(landing_late(error), abs=0.3)
    late = [(error, landed) for error, landed in samples if error > 10.0]
    early = [(error, landed) for error, landed in samples if error < -10.0]
    assert late and early
    assert all(landed > 6.5 for _, landed in late) and all(abs(landed - 5.0) < 0.3 for _, landed in early)


def test_carry_samples_end_where_fbg_stops():
    # FBG stops after the ninth carry edge, as when an edge beyond the window
    # leaves the ring out of step with the count: seven edges from the third,
    # so six samples
    time, waves, carry = carry_waves(fbg_count=9)
    samples = blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    assert len(samples) == 6
    for error, landed in samples:
        assert landed == pytest.approx(landing(error), abs=0.3)


def test_carry_samples_refuse_missing_edges():
    time, waves, carry = carry_waves(drop=6)
    with pytest.raises(blocks.BlockError):
        blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    with pytest.raises(blocks.BlockError):
        blocks.carry_samples(time, waves, 0.35, carry[:3], 250.0)
    time, waves, carry = carry_waves(fbg_count=5)
    with pytest.raises(blocks.BlockError):
        blocks.carry_samples(time, waves, 0.35, carry, 250.0)
    # an acquiring REF edge that REFG does not follow
    for missing in (1, 2):
        time, waves, carry = carry_waves(refg_drop=missing)
        with pytest.raises(blocks.BlockError):
            blocks.carry_samples(time, waves, 0.35, carry, 250.0)


def pwl_points(line):
    body = line[line.index("pwl(") + 4:line.rindex(")")].split()
    return [(float(time[:-1]), level) for time, level in zip(body[0::2], body[1::2])]


def test_ref_source_wakes_the_timer_before_the_hold():
    carry = blocks.carry_edges(10000.0, 250.0)
    points = pwl_points(blocks.ref_source(400.0, 900.0, carry, 250.0, 9000.0))
    # REF is high while its drive is low
    ref_high = lambda at: [level for time, level in points if time <= at][-1] == "0"
    assert ref_high(9050.0) and not ref_high(9200.0) and not ref_high(9990.0)
    for edge in carry:
        assert ref_high(edge + 10.0) and ref_high(edge + 0.85 * 250.0)
        assert not ref_high(edge + 0.95 * 250.0) and not ref_high(edge - 10.0)
    # no carry run, no wake pulse
    assert not any(9000.0 <= time <= 9200.0 for time, _ in
                   pwl_points(blocks.ref_source(400.0, 900.0, [], 0.0)))


def test_count_source_brackets_each_carry_edge_after_the_release():
    carry = blocks.carry_edges(10000.0, 250.0)
    points = pwl_points(blocks.count_source(9500.0, carry, 250.0))
    high = lambda at: [level for time, level in points if time <= at][-1] != "0"
    assert high(5000.0) and not high(9800.0)
    # the release edge has no window; every later edge has one from 0.75 of a
    # period before it to 0.25 after, and the count is low a period either side
    assert not high(carry[0])
    for edge in carry[1:]:
        assert high(edge - 0.7 * 250.0) and high(edge + 0.2 * 250.0)
        assert not high(edge - 1.0 * 250.0) and not high(edge + 0.5 * 250.0)
    # no carry run: the count stays high
    assert all(level != "0" for time, level in pwl_points(blocks.count_source(9500.0, [], 0.0))[1:])


def test_carry_edges_follow_the_targets():
    edges = blocks.carry_edges(1000.0, 250.0)
    assert edges[:3] == [1000.0, 1500.0, 2000.0]
    steps = np.diff(edges[2:])
    assert list(steps[:-1]) == pytest.approx([500.0 - t for t in blocks.CARRY_TARGETS_PS])
    assert steps[-1] == 500.0
    assert sum(1 for t in blocks.CARRY_TARGETS_PS if t > 0) == sum(1 for t in blocks.CARRY_TARGETS_PS if t < 0)


# pump runs at other codes

def test_code_pins_spell_each_code_msb_first():
    assert blocks.code_pins(1, 32) == blocks.PUMP_PINS
    assert blocks.code_pins(2, 32) == "VDD 0 0 0 0 0 VDD 0"
    assert blocks.code_pins(1, 63) == "VDD VDD VDD VDD VDD VDD 0 VDD"
    assert blocks.code_pins(0, 1) == "0 0 0 0 0 VDD 0 0"
    with open(os.path.join(ROOT, "bench", "model", "pump.sp")) as handle:
        assert handle.read().count(blocks.PUMP_LINE + "\n") == 1


def test_run_deck_refuses_a_swap_whose_line_is_missing(tmp_path):
    with pytest.raises(blocks.BlockError):
        blocks.run_deck(str(tmp_path), "swap", "pump.sp", {}, swaps=[("no such line", "X")])
    assert not os.path.exists(tmp_path / "swap" / "deck.sp")
