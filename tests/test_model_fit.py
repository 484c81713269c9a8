"""Known-answer tests of the model's fit (model/fit.py)."""

import json
import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import fit  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
LOADS = [0.17, 0.34, 0.68, 1.36, 2.72, 5.44]
A = [150.0, -24.0, 6.0, -1.5]
B = [22.0, -3.0, 0.8, -0.2]
VMID, VSPAN = 0.35, 0.2


def known_period(band, vctrl):
    x = (vctrl - VMID) / VSPAN
    load = fit.band_load(band, LOADS)
    return sum((A[k] + B[k] * load) * x ** k for k in range(4))


def ring_points():
    levels = [0.15, 0.33, 0.45, 0.55]
    points = [(band, v, known_period(band, v), False) for band in (14, 25, 42) for v in levels]
    points += [(0, 0.45, known_period(0, 0.45), True), (63, 0.45, known_period(63, 0.45), True)]
    return points


@pytest.mark.parametrize("end_weight", [1.0, 0.1])
def test_ring_fit_recovers_known_coefficients(end_weight):
    a, b, residual, end_residual = fit.fit_ring(ring_points(), LOADS, VMID, VSPAN, end_weight)
    assert a == pytest.approx(A, abs=1e-6)
    assert b == pytest.approx(B, abs=1e-6)
    assert residual < 1e-6 and end_residual < 1e-6


def test_ring_fit_reports_its_residual():
    points = ring_points()
    band, vctrl, period, end = points[5]
    points[5] = (band, vctrl, period * 1.02, end)
    residual = fit.fit_ring(points, LOADS, VMID, VSPAN)[2]
    assert 0.3 < residual < 2.0


def test_ring_fit_weighs_the_end_bands_less():
    points = ring_points()
    band, vctrl, period, end = points[-1]
    points[-1] = (band, vctrl, period * 1.05, end)
    _, _, even, _ = fit.fit_ring(points, LOADS, VMID, VSPAN, 1.0)
    _, _, light, end_residual = fit.fit_ring(points, LOADS, VMID, VSPAN, 0.1)
    assert light < even
    assert end_residual > 2.0


def test_ring_fit_refuses_too_few_or_bad_points():
    with pytest.raises(fit.FitError):
        fit.fit_ring(ring_points()[:6], LOADS, VMID, VSPAN)
    points = ring_points()
    points[0] = (points[0][0], points[0][1], float("nan"), False)
    with pytest.raises(fit.FitError):
        fit.fit_ring(points, LOADS, VMID, VSPAN)
    one_band = [(14, v, known_period(14, v), False) for v in (0.15, 0.25, 0.35, 0.45, 0.55)] * 2
    with pytest.raises(fit.FitError):
        fit.fit_ring(one_band, LOADS, VMID, VSPAN)


def test_relative_gain_sign_and_size():
    # period 200 ps falling 50 ps per volt at VMID: K_rel = 50/200 = 0.25 per volt
    ring = {"a": [200.0, -10.0, 0.0, 0.0], "b": [0.0] * 4, "vmid": VMID, "vspan": VSPAN,
            "loads": LOADS}
    assert fit.relative_gain(VMID, 0, ring) == pytest.approx(0.25, rel=1e-6)
    ring["a"][1] = 10.0
    assert fit.relative_gain(VMID, 0, ring) == pytest.approx(-0.25, rel=1e-6)


def test_ring_period_held_at_the_range_ends():
    ring = {"a": A, "b": B, "vmid": VMID, "vspan": VSPAN, "loads": LOADS}
    low, high = VMID - VSPAN, VMID + VSPAN
    for band in (0, 37, 63):
        assert fit.ring_period(low - 0.1, band, ring) == pytest.approx(known_period(band, low))
        assert fit.ring_period(high + 0.1, band, ring) == pytest.approx(known_period(band, high))
        assert fit.ring_period(0.3, band, ring) == pytest.approx(known_period(band, 0.3))
    # no gain beyond the ends, the full slope inside
    assert fit.relative_gain(low - 0.05, 37, ring) == 0.0
    assert fit.relative_gain(high + 0.05, 37, ring) == 0.0
    assert fit.relative_gain(VMID, 37, ring) > 0.1


def test_lock_vctrl_finds_the_crossing_or_none():
    ring = {"a": [250.0, -50.0, 0.0, 0.0], "b": [0.0] * 4, "vmid": VMID, "vspan": VSPAN,
            "loads": LOADS}
    # 4000/16 = 250 ps at VMID; 4000/20 = 200 ps at VMID + VSPAN
    assert fit.lock_vctrl(0, 16, ring, 0.15, 0.55) == pytest.approx(VMID, abs=1e-5)
    assert fit.lock_vctrl(0, 20, ring, 0.15, 0.55) == pytest.approx(0.55, abs=1e-5)
    assert fit.lock_vctrl(0, 12, ring, 0.15, 0.55) is None


def pump_levels(cap_ff=480.0, slope=0.04, offset=0.05):
    levels = []
    for vctrl, scale in ((0.15, 0.7), (0.35, 1.0), (0.55, 1.2)):
        rows = []
        for error in fit.PUMP_ERRORS_PS + [25, -25, 35, -35]:
            charge = scale * (offset + slope * error)
            rows.append({"error_ps": error, "charge_fc": charge, "dv_v": charge / cap_ff,
                         "win": int(-17.5 < error < 30), "lead": int(error > 0),
                         "up_ps": 30.0 + max(error, 0), "dn_ps": 30.0 + max(-error, 0)})
        levels.append({"vctrl_v": vctrl, "rows": rows})
    return levels


def test_pump_table_and_capacitance():
    vctrls, table, cap = fit.pump_table(pump_levels())
    assert vctrls == [0.15, 0.35, 0.55]
    assert cap == pytest.approx(480.0, rel=1e-9)
    assert table[1][fit.PUMP_ERRORS_PS.index(50)] == pytest.approx(0.05 + 0.04 * 50)
    assert table[0][fit.PUMP_ERRORS_PS.index(-200)] == pytest.approx(0.7 * (0.05 - 8.0))


def test_pump_table_refuses_a_swapped_sign_and_a_missing_error():
    levels = pump_levels(slope=-0.04)
    with pytest.raises(fit.FitError):
        fit.pump_table(levels)
    levels = pump_levels()
    levels[2]["rows"] = [row for row in levels[2]["rows"] if row["error_ps"] != -50]
    with pytest.raises(fit.FitError):
        fit.pump_table(levels)


def code_levels(zero=(-0.02, 0.23, 0.52), trim_top=-0.70):
    levels = []
    for vctrl in (0.15, 0.35, 0.55):
        rows = [{"icp": icp, "trim": 32, "error_ps": 0, "charge_fc": charge}
                for icp, charge in zip((0, 2, 3), zero)]
        rows.append({"icp": 1, "trim": 63, "error_ps": 0, "charge_fc": trim_top})
        levels.append({"vctrl_v": vctrl, "rows": rows})
    return levels


CODE_GAINS = {"trim_low": [0.7] * 3, "trim_high": [1.3] * 3, "down_ua": [35.0] * 3, "up_ua": [34.0] * 3}


def test_code_charges_by_icp_and_the_down_width():
    vctrls, table, _ = fit.pump_table(pump_levels())
    charges, widths, up_widths = fit.code_charges(code_levels(), vctrls, table, CODE_GAINS)
    # ICP 01 from the table's zero, the others as run
    assert [row[1] for row in charges] == pytest.approx([-0.02, 0.05, 0.23, 0.52])
    assert charges[1][0] == pytest.approx(0.7 * 0.05)
    # trim 63 takes 0.75 fC off at zero error: 0.6 * 31/63 of 35 uA over 72.6 ps
    assert widths == pytest.approx([(0.7 * 0.05 + 0.70) / (0.6 * 31 / 63 * 35) * 1e3,
                                    (0.05 + 0.70) / (0.6 * 31 / 63 * 35) * 1e3,
                                    (1.2 * 0.05 + 0.70) / (0.6 * 31 / 63 * 35) * 1e3])
    assert 72.0 < widths[1] < 73.0
    # UP's width gives the table's 0.05 fC at zero error against that DN charge
    assert up_widths[1] == pytest.approx((0.05 * 1e3 + 35.0 * widths[1]) / 34.0)
    assert up_widths[1] * 34.0 - widths[1] * 35.0 == pytest.approx(50.0)


def test_code_charges_refuse_a_missing_misplaced_or_garbled_run():
    vctrls, table, _ = fit.pump_table(pump_levels())
    levels = code_levels()
    levels[1]["rows"] = [row for row in levels[1]["rows"] if row["icp"] != 3]
    with pytest.raises(fit.FitError):
        fit.code_charges(levels, vctrls, table, CODE_GAINS)
    levels = code_levels()
    levels[2]["vctrl_v"] = 0.5
    with pytest.raises(fit.FitError):
        fit.code_charges(levels, vctrls, table, CODE_GAINS)
    levels = code_levels()
    levels[0]["rows"][1]["charge_fc"] = float("nan")
    with pytest.raises(fit.FitError):
        fit.code_charges(levels, vctrls, table, CODE_GAINS)
    levels = code_levels()
    levels[0]["rows"][1]["error_ps"] = 5
    with pytest.raises(fit.FitError):
        fit.code_charges(levels, vctrls, table, CODE_GAINS)


def test_code_charges_refuse_a_trim_that_moves_the_wrong_way():
    # the top trim code adds DN current, so it must lower the charge at zero error
    vctrls, table, _ = fit.pump_table(pump_levels())
    with pytest.raises(fit.FitError):
        fit.code_charges(code_levels(trim_top=0.2), vctrls, table, CODE_GAINS)


def test_window_thresholds_each_side():
    low, high = fit.window_thresholds(pump_levels())
    # inside up to 25 and out from 35 on the late side; inside to 10, out from 25 early
    assert high == pytest.approx(30.0)
    assert low == pytest.approx(-17.5)


def test_window_thresholds_refuse_an_inverted_window():
    levels = pump_levels()
    for level in levels:
        for row in level["rows"]:
            if row["error_ps"] == 50:
                row["win"] = 1
    with pytest.raises(fit.FitError):
        fit.window_thresholds(levels)


def test_lead_misreads_counts_wrong_signs():
    levels = pump_levels()
    assert fit.lead_misreads(levels) == 0
    row = next(row for row in levels[1]["rows"] if row["error_ps"] == 10)
    row["lead"] = 0    # +10 ps read as the ring early
    assert fit.lead_misreads(levels) == 1


def test_render_first_line_and_shapes():
    text = fit.render({"CF_FF": 500.0, "PUMP_ERRORS": 7, "RING_A": [1.0, 2.5],
                       "TABLE": [[1.0, 2.0], [3.0, 4.0], [5.0, 6.0]]}, "a test")
    lines = text.splitlines()
    assert lines[0] == "// generated by model/fit.py, do not edit"
    assert "localparam real CF_FF = 500.0;" in lines
    assert "localparam int PUMP_ERRORS = 7;" in lines
    assert "localparam real RING_A [2] = '{1.0, 2.5};" in lines
    assert "localparam real TABLE [3] [2] = '{'{1.0, 2.0}, '{3.0, 4.0}, '{5.0, 6.0}};" in lines


def test_fit_refuses_missing_and_garbled_results(tmp_path):
    with open(os.path.join(CASES, "model_blocks_garbled.json")) as handle:
        data = json.load(handle)
    with pytest.raises(fit.FitError):
        fit.fit(data)
    out = tmp_path / "params.svh"
    assert fit.main(["fit.py", os.path.join(CASES, "model_blocks_truncated.json"), str(out)]) == 1
    assert not out.exists()


def whole_blocks():
    with open(os.path.join(CASES, "model_blocks_tt.json")) as handle:
        return json.load(handle)


def test_fit_of_whole_block_runs_carries_the_taps_and_the_pump_out_to_1_ns():
    params, _ = fit.fit(whole_blocks())
    assert params["VPRE_V"] == pytest.approx(0.359562)
    assert params["VCEN_V"] == pytest.approx(0.340125)
    assert params["PUMP_ERROR_PS"][0] == -1000.0 and params["PUMP_ERROR_PS"][-1] == 1000.0
    mid = params["PUMP_CHARGE_FC"][1]
    # charge grows with the pulse, each sign, out to the last point
    assert mid[0] < mid[1] < mid[2] < 0 < mid[-2] < mid[-1]
    assert mid[-1] / mid[-2] == pytest.approx(1000.0 / 200.0, rel=0.1)


def test_fit_of_whole_block_runs_carries_each_lock_band():
    params, report = fit.fit(whole_blocks())
    # bands 13, 21 and 37 at tt, by period
    assert params["CARRY_BANDS"] == 3
    assert params["CARRY_PERIOD_PS"] == sorted(params["CARRY_PERIOD_PS"])
    assert params["CARRY_PERIOD_PS"][1] == pytest.approx(242.6, abs=0.1)
    # every band has samples of both signs inside its window
    assert report["carry_notes"] == []
    # band 21: the injected edge lands about 1.6 ps behind REF, and keeps
    # about 0.03 of a late error and 0.06 of an early one
    row = params["CARRY_PS"][1]
    zero = fit.CARRY_ERRORS_PS.index(0)
    assert row[zero] == pytest.approx(1.59, abs=0.1)
    assert (row[zero + 1] - row[zero]) / 8.0 == pytest.approx(0.029, abs=0.01)
    assert (row[zero] - row[zero - 1]) / 8.0 == pytest.approx(0.057, abs=0.01)


def test_fit_of_whole_block_runs_carries_the_pump_by_code():
    params, _ = fit.fit(whole_blocks())
    # at tt and VDD/2 the compare at zero error reads -0.06, 0.01, 0.13 and 0.36 fC over
    # ICP 00 to 11, not the code-01 charge scaled, and each side's width there is 48 ps
    # of the 69 ps reset pulse that the pump runs read at zero error
    mid = [row[1] for row in params["PUMP_ZERO_FC"]]
    assert mid == pytest.approx([-0.058, 0.007, 0.130, 0.359], abs=0.002)
    assert params["PUMP_ZERO_FC"][1] == pytest.approx(
        [level[fit.PUMP_ERRORS_PS.index(0)] for level in params["PUMP_CHARGE_FC"]])
    assert params["PUMP_DOWN_WIDTH_PS"][1] == pytest.approx(47.8, abs=0.1)
    assert params["PUMP_UP_WIDTH_PS"][1] == pytest.approx(48.3, abs=0.1)
    assert "PUMP_OVERLAP_PS" not in params


def test_fit_refuses_block_runs_without_the_code_runs():
    data = whole_blocks()
    del data["pump_codes"]
    with pytest.raises(fit.FitError):
        fit.fit(data)


def test_fit_refuses_a_missing_or_misplaced_centre_tap():
    data = whole_blocks()
    del data["pump_dc"]["vcen"]
    with pytest.raises(fit.FitError):
        fit.fit(data)
    data = whole_blocks()
    data["pump_dc"]["vcen"], data["pump_dc"]["vpre"] = data["pump_dc"]["vpre"], data["pump_dc"]["vcen"]
    with pytest.raises(fit.FitError):
        fit.fit(data)


def test_fit_refuses_pump_runs_short_of_1_ns():
    data = whole_blocks()
    for level in data["pump"]:
        level["rows"] = [row for row in level["rows"] if abs(row["error_ps"]) < 1000]
    with pytest.raises(fit.FitError):
        fit.fit(data)


# carry of partial injection

def carry_run(band, period, slope_late, slope_early, offset=5.0, errors=None,
              early_window=50.0, backup=70.0):
    errors = errors or [-30.0, -22.0, -14.0, -6.0, -2.0, 0.0, 2.0, 6.0, 14.0, 22.0, 60.0]
    samples = [[e, offset + (slope_late if e > 0 else slope_early) * e] for e in errors]
    return {"band": band, "levels": [0.4], "periods_ps": [period],
            "window": {"period_ps": period, "sel_early_ps": early_window, "backup_ps": backup},
            "carry": samples}


def test_carry_fit_reads_the_table_inside_the_window():
    periods, rows, _ = fit.fit_carry([carry_run(21, 250.0, 0.0, 0.2)])
    assert periods == [250.0]
    # samples beyond 49 ps late (60 ps) lie outside the window's margin
    expected = [5.0 + (0.2 * e if e < 0 else 0.0) for e in fit.CARRY_ERRORS_PS]
    assert rows[0] == pytest.approx(expected, abs=1e-9)
    # held flat beyond the samples inside the window: -30 is the last inside on the late side
    periods, rows, _ = fit.fit_carry([carry_run(21, 250.0, 0.0, 0.2, backup=30.5)])
    assert rows[0][0] == pytest.approx(5.0 - 0.2 * 22.0)


def test_carry_fit_sorts_bands_by_period_and_interpolates():
    runs = [carry_run(37, 333.0, 0.0, 0.3), carry_run(12, 200.0, 0.0, 0.1)]
    periods, rows, _ = fit.fit_carry(runs)
    assert periods == [200.0, 333.0]
    carry = {"periods": periods, "rows": rows}
    assert fit.carry_at(-10.0, 200.0, carry) == pytest.approx(5.0 - 1.0)
    assert fit.carry_at(-10.0, 333.0, carry) == pytest.approx(5.0 - 3.0)
    assert fit.carry_at(-10.0, 266.5, carry) == pytest.approx(5.0 - 2.0)
    # held at the ends in period and in error
    assert fit.carry_at(-10.0, 150.0, carry) == pytest.approx(4.0)
    assert fit.carry_at(-100.0, 333.0, carry) == pytest.approx(5.0 - 0.3 * 24.0)


def test_carry_fit_leaves_out_failed_bands_and_holds_thin_sides_flat():
    one_sided = carry_run(21, 250.0, 0.2, 0.2, errors=[-20.0, -12.0, -6.0, 2.0])
    narrow = carry_run(12, 200.0, 0.0, 0.2, errors=[-20.0, 2.0])
    failed = {"band": 3, "levels": [0.4], "periods_ps": [190.0], "window": narrow["window"],
              "carry_failed": "carry run: 0 ring edges"}
    periods, rows, notes = fit.fit_carry([one_sided, narrow, failed, carry_run(37, 333.0, 0.0, 0.3)])
    assert periods == [250.0, 333.0]
    assert notes == [(21, "ring late side held flat: 1 samples inside the window"),
                     (12, "left out: 2 samples inside the window"),
                     (3, "left out: carry run: 0 ring edges")]
    # the thin late side is flat beyond its one sample, the early side keeps its slope
    assert rows[0][-1] == pytest.approx(5.0 + 0.2 * 2.0)
    assert rows[0][0] == pytest.approx(5.0 - 0.2 * 20.0)
    # with no band kept the carry is zero, and every band is named
    periods, rows, notes = fit.fit_carry([narrow, failed])
    assert rows == [[0.0] * len(fit.CARRY_ERRORS_PS)] and len(notes) == 2


def test_carry_fit_refuses_garbled_samples():
    run = carry_run(21, 250.0, 0.0, 0.2)
    run["carry"][3][1] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_carry([run])
    run = carry_run(21, 250.0, 0.0, 0.2)
    run["carry"][3] = [1.0]
    with pytest.raises(fit.FitError):
        fit.fit_carry([run])
    run = carry_run(21, 250.0, 0.0, 0.2)
    del run["window"]
    with pytest.raises(fit.FitError):
        fit.fit_carry([run])


def test_loop_roots_known_answers():
    # c = 0: the root is 1 - G, and fref ln(1/0.82)/2 pi = 7.8967 MHz at 250 MHz
    assert fit.loop_roots(0.18, 0.0) == (pytest.approx(0.82, rel=1e-12), False)
    assert fit.loop_bandwidth_mhz(0.18, 0.0) == (pytest.approx(7.8967, abs=1e-3), False)
    # z^2 - 0.972 z + 0.2: roots 0.6762 and 0.2958
    assert fit.loop_roots(0.228, 0.2)[0] == pytest.approx(0.67624, abs=1e-4)
    # complex roots share the size sqrt(c) whatever G is: 24 MHz at c = 0.3
    for gain in (0.3, 0.5):
        size, ringing = fit.loop_roots(gain, 0.3)
        assert ringing and size == pytest.approx(math.sqrt(0.3), rel=1e-12)
    assert fit.loop_bandwidth_mhz(0.29, 0.28)[0] == pytest.approx(25.32, abs=0.01)
    # real roots need G below (1 - sqrt c)^2
    assert not fit.loop_roots(0.98 * (1 - math.sqrt(0.3)) ** 2, 0.3)[1]
    assert fit.loop_roots(1.02 * (1 - math.sqrt(0.3)) ** 2, 0.3)[1]
    # a negative carry gives a root of the other sign, and the larger in size counts
    assert fit.loop_roots(0.2, -0.5)[0] == pytest.approx(0.15 + math.sqrt(0.15 ** 2 + 0.5), rel=1e-9)


def test_loop_bandwidth_refuses_a_root_outside_the_circle():
    with pytest.raises(fit.FitError):
        fit.loop_bandwidth_mhz(2.5, 0.0)
    with pytest.raises(fit.FitError):
        fit.loop_bandwidth_mhz(-0.05, 0.0)
    with pytest.raises(fit.FitError):
        fit.loop_bandwidth_mhz(0.3, 1.2)


def compares(sides, steps, count, steady=-0.4, step_ps=15.0, start=(0.0, 0.0)):
    """Compares of a loop with carry c and pump G, REF stepped late at steps[0]
    and back at steps[1]: e[k] = r[k] + c e[k-1] + u[k], u[k+1] = u[k] - G e[k],
    with (G, c) switched to sides[i] at steps[i]."""
    errors, (previous, frequency) = [], start
    gain, carry = sides[0]
    for k in range(count):
        jump = 0.0
        for index, at in enumerate(steps):
            if k == at:
                jump = -step_ps if index % 2 == 0 else step_ps
                gain, carry = sides[index]
        error = jump + carry * previous + frequency
        errors.append(steady + error)
        frequency -= gain * error
        previous = error
    return errors


@pytest.mark.parametrize("sides", [((0.29, 0.28), (0.32, 0.31)), ((0.12, 0.0), (0.2, 0.05)),
                                   ((0.15, -0.1), (0.1, 0.25))])
def test_fit_compares_recovers_known_gains_and_carries(sides):
    errors = compares(sides, [5, 12], 19, start=(1.5, -0.4))
    found, steady, rms = fit.fit_compares(errors, [5, 12])
    for (gain, carry), (fitted_gain, fitted_carry) in zip(sides, found):
        assert fitted_gain == pytest.approx(gain, abs=1e-6)
        assert fitted_carry == pytest.approx(carry, abs=1e-6)
    assert steady == pytest.approx(-0.4, abs=1e-6) and rms < 1e-6


def test_fit_compares_keeps_each_side_in_both_orders():
    one = fit.fit_compares(compares(((0.2, 0.1), (0.1, 0.3)), [5, 12], 19), [5, 12])[0]
    other = fit.fit_compares(compares(((0.1, 0.3), (0.2, 0.1)), [5, 12], 19), [5, 12])[0]
    assert one[0] == pytest.approx((0.2, 0.1), abs=1e-6) and one[1] == pytest.approx((0.1, 0.3), abs=1e-6)
    assert other[0] == pytest.approx((0.1, 0.3), abs=1e-6) and other[1] == pytest.approx((0.2, 0.1), abs=1e-6)


def test_fit_compares_tells_twice_the_gain_apart():
    single = fit.fit_compares(compares(((0.12, 0.3), (0.12, 0.3)), [5, 12], 19), [5, 12])[0]
    double = fit.fit_compares(compares(((0.24, 0.3), (0.24, 0.3)), [5, 12], 19), [5, 12])[0]
    assert single[0][0] == pytest.approx(0.12, abs=1e-6) and double[0][0] == pytest.approx(0.24, abs=1e-6)
    # and on the one definition, twice the gain puts these roots in the complex plane
    assert not fit.loop_roots(*single[0])[1] and fit.loop_roots(*double[0])[1]


def test_fit_compares_with_measurement_noise():
    # 0.01 ps of noise on a fast-corner case moves the bandwidth by well under a MHz
    noise = [0.01 * ((k * 7919) % 13 - 6) / 6 for k in range(19)]
    errors = [error + extra for error, extra in zip(compares(((0.15, 0.3), (0.15, 0.3)), [5, 12], 19), noise)]
    found, _, _ = fit.fit_compares(errors, [5, 12])
    for gain, carry in found:
        assert fit.loop_bandwidth_mhz(gain, carry)[0] == pytest.approx(
            fit.loop_bandwidth_mhz(0.15, 0.3)[0], abs=1.0)


def test_fit_compares_refuses_a_short_flat_or_garbled_run():
    errors = compares(((0.2, 0.1), (0.1, 0.3)), [5, 12], 19)
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors[:17], [5, 12])          # three predictions after the step back
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors, [5, 9])                # two before it
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors, [12, 5])               # steps out of order
    with pytest.raises(fit.FitError):
        fit.fit_compares([0.3] * 19, [5, 12])           # nothing decays
    garbled = list(errors)
    garbled[8] = float("nan")
    with pytest.raises(fit.FitError):
        fit.fit_compares(garbled, [5, 12])


def test_fit_compares_with_the_lock_recovers_known_gains_carries_and_steady_error():
    # a lock that sits still before the step, and one still settling on the late side
    for start in ((0.0, 0.0), (0.0, 1.0)):
        errors = compares(((0.21, -0.05), (0.25, -0.07)), [5, 12], 19, steady=1.3, start=start)
        found, steady, rms = fit.fit_compares(errors, [5, 12], settled_from=1)
        assert found[0] == pytest.approx((0.21, -0.05), abs=1e-6)
        assert found[1] == pytest.approx((0.25, -0.07), abs=1e-6)
        assert steady == pytest.approx(1.3, abs=1e-6) and rms < 1e-6


def test_fit_compares_with_the_lock_keeps_each_side_in_both_orders():
    one = fit.fit_compares(compares(((0.2, 0.1), (0.1, 0.3)), [5, 12], 19), [5, 12], settled_from=1)[0]
    other = fit.fit_compares(compares(((0.1, 0.3), (0.2, 0.1)), [5, 12], 19), [5, 12], settled_from=1)[0]
    assert one[0] == pytest.approx((0.2, 0.1), abs=1e-6) and one[1] == pytest.approx((0.1, 0.3), abs=1e-6)
    assert other[0] == pytest.approx((0.1, 0.3), abs=1e-6) and other[1] == pytest.approx((0.2, 0.1), abs=1e-6)


def test_fit_compares_with_the_lock_tells_twice_the_gain_apart():
    single = fit.fit_compares(compares(((0.1, 0.05), (0.1, 0.05)), [5, 12], 19), [5, 12], settled_from=1)
    double = fit.fit_compares(compares(((0.2, 0.05), (0.2, 0.05)), [5, 12], 19), [5, 12], settled_from=1)
    assert [gain for gain, _ in single[0]] == pytest.approx([0.1, 0.1], abs=1e-6)
    assert [gain for gain, _ in double[0]] == pytest.approx([0.2, 0.2], abs=1e-6)


def rounded(errors, places=2):
    return [round(error, places) for error in errors]


def test_the_lock_fixes_the_steady_error_on_rounded_compares():
    # A slow early side on compares rounded to 0.01 ps, as the step run prints them.
    # Without the lock the steady error can slide along that decay.
    sides = ((0.2, 0.07), (0.09, 0.0))
    errors = rounded(compares(sides, [5, 12], 19, steady=1.5))
    found, steady, _ = fit.fit_compares(errors, [5, 12], settled_from=1)
    assert steady == pytest.approx(1.5, abs=0.02)
    assert found[1][0] == pytest.approx(0.09, abs=0.02)
    assert fit.loop_bandwidth_mhz(*found[1])[0] == pytest.approx(fit.loop_bandwidth_mhz(*sides[1])[0], abs=0.6)


def test_fit_compares_refuses_a_short_lock():
    errors = compares(((0.2, 0.1), (0.1, 0.3)), [5, 12], 19)
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors, [5, 12], settled_from=2)   # one prediction before the step
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors, [5, 12], settled_from=-1)
    with pytest.raises(fit.FitError):
        fit.fit_compares(errors[:17], [5, 12], settled_from=1)
