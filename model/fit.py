#!/usr/bin/env python3
"""Fit the real-number model to one corner's block runs and write mdll_params.svh.

Usage: fit.py BLOCKS_JSON PARAMS_SVH
"""

import json
import math
import sys

import numpy as np
from scipy.optimize import brentq, minimize_scalar

# The ring's supply sensitivity S = (dT/T)/(dV/V) stands at the budget's
# 0.6 until the noise budget measures it on the ring.
SUPPLY_SENS = 0.6
PFD_HOLD_PS = 1000.0
PFD_CLEAR_PS = 50.0
PUMP_ERRORS_PS = [-1000, -200, -50, -10, -5, 0, 5, 10, 50, 200, 1000]
CARRY_ERRORS_PS = [-24, -16, -8, 0, 8, 16, 24]
CARRY_MARGIN_PS = 1.0
TREF_PS = 4000.0
END_WEIGHT = 0.1


class FitError(Exception):
    pass


def need(data, *keys):
    for key in keys:
        if key not in data:
            raise FitError(f"block results have no '{key}'")
    return [data[key] for key in keys]


# ring

def band_load(band, loads):
    return sum(loads[bit] for bit in range(6) if band >> bit & 1)


def fit_ring(points, loads, vmid, vspan, end_weight=1.0):
    """Least squares of T = sum_k (A_k + B_k L) x^k over every measured point.

    points: (band, vctrl, period_ps, end), where end marks the end bands
    measured at one level only. The period is not quite linear in the
    bank's load over the whole range, so the end bands weigh end_weight
    against the bands that the loop locks in. Returns A, B and the worst
    relative residual in percent of the lock bands and of the end bands.
    """
    if len(points) < 8:
        raise FitError(f"ring fit needs at least 8 points, got {len(points)}")
    rows, periods, weights = [], [], []
    for band, vctrl, period, end in points:
        if not (period > 0 and math.isfinite(period)):
            raise FitError(f"band {band}: period {period} is not a positive number")
        x = (vctrl - vmid) / vspan
        load = band_load(band, loads)
        rows.append([x ** k for k in range(4)] + [load * x ** k for k in range(4)])
        periods.append(period)
        weights.append(end_weight if end else 1.0)
    matrix, periods, weights = np.array(rows), np.array(periods), np.array(weights)
    if np.linalg.matrix_rank(matrix[weights == 1.0]) < 8:
        raise FitError("ring points do not fix all eight coefficients")
    coeffs = np.linalg.lstsq(matrix * weights[:, None], periods * weights, rcond=None)[0]
    error = np.abs(matrix @ coeffs - periods) / periods * 100
    ends = error[weights != 1.0]
    return (list(coeffs[:4]), list(coeffs[4:]), float(np.max(error[weights == 1.0])),
            float(np.max(ends)) if len(ends) else 0.0)


def fit_switch_load(points, loads, vmid, vspan):
    """Load that each band bit adds beyond its capacitor when switched in, fF.

    The switch's own capacitance and the wire on the capacitor's far node
    follow the bit in, so the small bits load the ring more than their
    capacitors alone. One value for every bit, by least squares.
    """
    def misfit(extra):
        shifted = [load + extra for load in loads]
        a, b, _, _ = fit_ring(points, shifted, vmid, vspan, END_WEIGHT)
        ring = {"a": a, "b": b, "vmid": vmid, "vspan": vspan, "loads": shifted}
        return sum((END_WEIGHT if end else 1.0) ** 2 * (ring_period(v, band, ring) / period - 1) ** 2
                   for band, v, period, end in points)

    found = minimize_scalar(misfit, bounds=(-0.5 * min(loads), 3.0 * max(loads[:3])),
                            method="bounded", options={"xatol": 1e-4})
    return float(found.x)


def ring_period(vctrl, band, ring):
    """Period at the control voltage, held at the measured range's ends beyond them."""
    x = min(max((vctrl - ring["vmid"]) / ring["vspan"], -1.0), 1.0)
    load = band_load(band, ring["loads"])
    return sum((ring["a"][k] + ring["b"][k] * load) * x ** k for k in range(4))


def relative_gain(vctrl, band, ring, dv=1e-4):
    """K_rel = (df/f)/dV = -(dT/dV)/T, per volt."""
    slope = (ring_period(vctrl + dv, band, ring) - ring_period(vctrl - dv, band, ring)) / (2 * dv)
    return -slope / ring_period(vctrl, band, ring)


def lock_vctrl(band, ratio, ring, low, high):
    """Control voltage at which the band runs at N times the reference, or None."""
    target = TREF_PS / ratio

    def gap(vctrl):
        return ring_period(vctrl, band, ring) - target

    if gap(low) * gap(high) > 0:
        return None
    return brentq(gap, low, high, xtol=1e-6)


def fit_window(ring_runs):
    """SEL rise before the ring's edge, backup delay and SEL fall after the
    injected edge, each a straight line in the ring period."""
    windows = [run["window"] for run in ring_runs if "window" in run]
    if not windows:
        raise FitError("no injection window was measured")
    periods = np.array([window["period_ps"] for window in windows])
    fitted = {}
    for key in ("sel_early_ps", "backup_ps", "sel_late_ps"):
        values = np.array([window[key] for window in windows])
        if key != "sel_early_ps" and np.any(values <= 0):
            raise FitError(f"{key} not positive: {values}")
        if len(windows) >= 2 and np.ptp(periods) > 0.05 * np.mean(periods):
            slope, offset = np.polyfit(periods, values, 1)
        else:
            slope, offset = np.mean(values / periods), 0.0
        fitted[key] = (float(offset), float(slope))
    return fitted


def fit_carry(ring_runs):
    """Where an injected edge lands against its REF edge, by the error it met.

    Partial injection leaves the injected edge between REF and the ring's
    own edge, so part of the error carries into the next cycle. Each ring
    run's carry samples (e, F) inside its window, CARRY_MARGIN_PS from either
    end, are read at CARRY_ERRORS_PS by straight lines between neighbours and
    held flat beyond the outermost, so a side of the error with fewer than
    two samples inside the window (a window that opens only a few ps early,
    as at ss on the band for 5 GHz) gets no carry. A band whose carry run
    failed, or left fewer than three samples inside the window, is left out.
    Returns the kept runs' periods, rising, a row of F for each, and notes on
    the bands left out and the sides held flat. With no band kept, F is zero
    at every error.
    """
    rows, notes = [], []
    for run in ring_runs:
        if "carry_failed" in run:
            notes.append((run["band"], f"left out: {run['carry_failed']}"))
            continue
        if "carry" not in run:
            continue
        if "window" not in run:
            raise FitError(f"band {run['band']}: carry samples without a window")
        window = run["window"]
        if any(len(sample) != 2 or not all(math.isfinite(value) for value in sample)
               for sample in run["carry"]):
            raise FitError(f"band {run['band']}: carry sample is not a pair of numbers")
        inside = sorted((error, landed) for error, landed in run["carry"]
                        if -window["backup_ps"] + CARRY_MARGIN_PS < error
                        < window["sel_early_ps"] - CARRY_MARGIN_PS)
        if len(inside) < 3:
            notes.append((run["band"], f"left out: {len(inside)} samples inside the window"))
            continue
        for side, count in (("late", sum(1 for error, _ in inside if error > 1.0)),
                            ("early", sum(1 for error, _ in inside if error < -1.0))):
            if count < 2:
                notes.append((run["band"], f"ring {side} side held flat: {count} samples "
                                           f"inside the window"))
        errors, landed = np.array(inside).T
        rows.append((window["period_ps"], list(np.interp(CARRY_ERRORS_PS, errors, landed))))
    if not rows:
        return [TREF_PS], [[0.0] * len(CARRY_ERRORS_PS)], notes
    rows.sort()
    return [period for period, _ in rows], [row for _, row in rows], notes


def carry_at(error, period, carry):
    """F(e) at the ring period: straight lines in error, then in period
    between the measured bands, held at the ends. Python twin of carry_ps
    in model/mdll_pkg.sv."""
    periods, rows = carry["periods"], carry["rows"]
    at_band = [float(np.interp(error, CARRY_ERRORS_PS, row)) for row in rows]
    return float(np.interp(period, periods, at_band))


def loop_roots(gain, carry):
    """The larger root's size of z^2 - (1 + c - G) z + c = 0, and whether the roots are complex.

    With e[k+1] = c e[k] + u[k+1] and u[k+1] = u[k] - G e[k], the error
    follows that polynomial. Complex roots share one size, sqrt(c), so the
    loop then rings inside that envelope whatever G is.
    """
    total = 1.0 + carry - gain
    disc = total * total - 4.0 * carry
    if disc < 0:
        return math.sqrt(carry), True
    half = 0.5 * math.sqrt(disc)
    return max(abs(0.5 * total + half), abs(0.5 * total - half)), False


def loop_bandwidth_mhz(gain, carry, fref_mhz=1e6 / TREF_PS):
    """Bandwidth fref ln(1/|z|)/2 pi of the larger root, and whether the roots are complex."""
    size, ringing = loop_roots(gain, carry)
    if not 0.0 < size < 1.0:
        raise FitError(f"G {gain:.3f} with a carry of {carry:.3f} puts the larger root at "
                       f"{size:.3f}, outside the unit circle or at zero")
    return fref_mhz * math.log(1.0 / size) / (2.0 * math.pi), ringing


def fit_compares(errors, steps, least=4, settled_from=None, least_before=2):
    """G and the carry c after each step, and one steady error, from a run's compares.

    errors: the compares in order. steps: the index of each compare that a
    step acts on, rising. Each decay runs from its step to the next step or
    the end, and from the compare after the step on its deviations from the
    steady error s obey d[k+1] = (1 + c - G) d[k] - c d[k-1]. The two
    coefficients of each decay and s are fitted by least squares on those
    one-compare predictions, s by a search since it enters every decay. A
    decay with fewer than least predictions fails. Returns [(G, c)] in the
    order of steps, s and the rms of the predictions' misses.

    settled_from: the first compare of the run's lock before the first step.
    Those compares join the fit of the step whose decay lies on their side
    of s. A lock that sits still fixes s there, and one still settling adds
    a second decay of that side, so s no longer trades against a slow decay.
    """
    if not steps or list(steps) != sorted(set(steps)) or steps[0] < 0:
        raise FitError(f"steps {steps} are not rising compare indices")
    if any(not math.isfinite(error) for error in errors):
        raise FitError("a compare is not a number")

    def rows(start, end):
        return (np.array(errors[start:end - 2], dtype=float),
                np.array(errors[start + 1:end - 1], dtype=float),
                np.array(errors[start + 2:end], dtype=float))

    ends = list(steps[1:]) + [len(errors)]
    decays = []
    for step, end in zip(steps, ends):
        count = end - step - 2
        if count < least:
            raise FitError(f"the decay after compare {step} has {max(count, 0)} predictions, "
                           f"{least} needed")
        decays.append(rows(step, end))
    lock = None
    if settled_from is not None:
        count = steps[0] - settled_from - 2
        if settled_from < 0 or count < least_before:
            raise FitError(f"the lock before compare {steps[0]} from compare {settled_from} has "
                           f"{max(count, 0)} predictions, {least_before} needed")
        lock = rows(settled_from, steps[0])

    def side_of_lock(steady):
        # the decay whose deviations share the sign of the lock's
        offset = float(np.mean(lock[1])) - steady
        signs = [float(np.mean(decay[1])) - steady for decay in decays]
        same = [index for index, sign in enumerate(signs) if sign * offset > 0]
        return same[0] if same else int(np.argmin(np.abs(signs)))

    def solve(steady):
        joined = [list(decay) for decay in decays]
        if lock is not None:
            side = joined[side_of_lock(steady)]
            for part in range(3):
                side[part] = np.concatenate([side[part], lock[part]])
        total, found = 0.0, []
        for previous, current, following in joined:
            matrix = np.column_stack([current - steady, previous - steady])
            if np.linalg.matrix_rank(matrix) < 2:
                return math.inf, None
            coeffs, *_ = np.linalg.lstsq(matrix, following - steady, rcond=None)
            total += float(np.sum((matrix @ coeffs - (following - steady)) ** 2))
            found.append(coeffs)
        return total, found

    used = np.concatenate([np.concatenate(part) for part in decays + ([lock] if lock is not None else [])])
    low, high = float(np.min(used)), float(np.max(used))
    span = max(high - low, 1e-3)
    grid = np.linspace(low - span, high + span, 241)
    misses = [solve(steady)[0] for steady in grid]
    best = int(np.argmin(misses))
    if not math.isfinite(misses[best]):
        raise FitError("the compares after the steps do not fix a decay")
    lower, upper = grid[max(best - 1, 0)], grid[min(best + 1, len(grid) - 1)]
    steady = float(minimize_scalar(lambda value: solve(value)[0], bounds=(lower, upper),
                                   method="bounded", options={"xatol": 1e-9 * span}).x)
    total, found = solve(steady)
    if total > misses[best]:
        steady = float(grid[best])
        total, found = solve(steady)
    if found is None:
        raise FitError("the compares after the steps do not fix a decay")
    gains = [(float(1.0 - first - second), float(-second)) for first, second in found]
    count = sum(len(decay[0]) for decay in decays) + (len(lock[0]) if lock is not None else 0)
    return gains, steady, math.sqrt(total / count)


# pump and PFD

def pump_table(levels):
    """Charge at the standard errors for each control level, and the VCTRL capacitance."""
    table, vctrls = [], []
    charges, steps = [], []
    for level in levels:
        rows = {row["error_ps"]: row for row in level["rows"]}
        missing = [error for error in PUMP_ERRORS_PS if error not in rows]
        if missing:
            raise FitError(f"pump at {level['vctrl_v']:.3f} V has no run at {missing} ps")
        table.append([rows[error]["charge_fc"] for error in PUMP_ERRORS_PS])
        vctrls.append(level["vctrl_v"])
        for row in level["rows"]:
            charges.append(row["charge_fc"])
            steps.append(row["dv_v"])
        # The untrimmed charge at zero error can outweigh a few ps of error at the
        # lowest code, so the sign is checked only on the larger errors.
        charge = [rows[error]["charge_fc"] for error in PUMP_ERRORS_PS]
        if any(later <= earlier for earlier, later in zip(charge, charge[1:])):
            raise FitError(f"pump at {level['vctrl_v']:.3f} V: charge does not rise with the error")
        if any(rows[error]["charge_fc"] * error <= 0 for error in PUMP_ERRORS_PS if abs(error) >= 50):
            raise FitError(f"pump at {level['vctrl_v']:.3f} V: charge does not follow the error's sign")
    if sorted(vctrls) != vctrls or len(vctrls) != 3:
        raise FitError("pump levels must be three rising control voltages")
    charges, steps = np.array(charges), np.array(steps)
    cap_ff = float(np.dot(charges, charges) / np.dot(charges, steps))
    return vctrls, table, cap_ff


def window_thresholds(levels):
    """WIN edges halfway between the largest error inside and the least outside, each sign."""
    rows = [row for level in levels for row in level["rows"]]
    thresholds = []
    for sign in (-1, 1):
        inside = [abs(row["error_ps"]) for row in rows if row["win"] and row["error_ps"] * sign > 0]
        outside = [abs(row["error_ps"]) for row in rows if not row["win"] and row["error_ps"] * sign > 0]
        if not inside or not outside:
            raise FitError("WIN was not seen both inside and outside on each side")
        edge_in, edge_out = max(inside), min(outside)
        if edge_in > edge_out:
            raise FitError(f"WIN is high at {edge_in} ps but low at {edge_out} ps on one side")
        thresholds.append(sign * 0.5 * (edge_in + edge_out))
    return thresholds


def lead_misreads(levels):
    return sum(1 for level in levels for row in level["rows"]
               if row["error_ps"] != 0 and row["lead"] != (row["error_ps"] > 0))


def code_charges(code_levels, pump_vctrl, table, gains):
    """Charge at zero error for each ICP code at TRIM 32, and each side's width at zero error.

    code_levels: the zero-error compares at the other codes, one entry a
    pump level; ICP 01 at TRIM 32 is the table's own zero. DN's width is what
    the top trim code takes off the charge at zero error over the DN current
    that it adds, so the trim moves the charge as the pulsed pump does, not
    by the PFD's logic pulse. UP's width is then what gives the code-01
    charge at zero error against that DN charge. gains: the DC gains and
    currents carried to the pump levels. Returns the charges by code and
    level, and the DN and UP widths by level.
    """
    if [level.get("vctrl_v") for level in code_levels] != pump_vctrl:
        raise FitError("the pump's code runs are not at the pump levels")
    zero = PUMP_ERRORS_PS.index(0)
    charges, widths, up_widths = [[None] * len(pump_vctrl) for _ in range(4)], [], []
    for k, level in enumerate(code_levels):
        found = {}
        for row in level["rows"]:
            if row.get("error_ps") != 0 or not math.isfinite(row.get("charge_fc", math.nan)):
                raise FitError(f"pump code run at {pump_vctrl[k]:.3f} V is not one zero-error compare")
            found[(row.get("icp"), row.get("trim"))] = row["charge_fc"]
        missing = [code for code in ((0, 32), (2, 32), (3, 32), (1, 63)) if code not in found]
        if missing:
            raise FitError(f"pump at {pump_vctrl[k]:.3f} V has no zero-error run at (ICP, TRIM) {missing}")
        found[(1, 32)] = table[k][zero]
        for icp in range(4):
            charges[icp][k] = found[(icp, 32)]
        added = (gains["trim_high"][k] - gains["trim_low"][k]) * 31.0 / 63.0 * gains["down_ua"][k]
        width = (found[(1, 32)] - found[(1, 63)]) / added * 1e3
        if not 0.0 < width < 1000.0:
            raise FitError(f"pump at {pump_vctrl[k]:.3f} V: the top trim code moves the charge at zero "
                           f"error by {found[(1, 63)] - found[(1, 32)]:+.3f} fC, a DN width of {width:.0f} ps")
        widths.append(float(width))
        up_widths.append(float((found[(1, 32)] * 1e3 + gains["down_ua"][k] * width) / gains["up_ua"][k]))
    return charges, widths, up_widths


def dc_gains(dc, vctrls_dc):
    """ICP gains against code 01, trim ends against code 32, and the code-01 currents."""
    up1, down1 = np.array(dc["up1"]), np.array(dc["dn1"])
    if np.any(up1 <= 0) or np.any(down1 <= 0):
        raise FitError("pump currents at ICP 01 are not positive")
    gains = [list((np.array(dc[f"up{code}"]) + np.array(dc[f"dn{code}"])) / (up1 + down1))
             for code in range(4)]
    return {"up_ua": list(up1 * 1e6), "down_ua": list(down1 * 1e6), "icp_gain": gains,
            "trim_low": list(np.array(dc["trim01"]) / down1),
            "trim_high": list(np.array(dc["trim631"]) / down1), "vctrl": vctrls_dc}


def fit(data):
    vdd, loads, ring_runs, levels_v = need(data, "vdd", "bank_loads_f", "ring", "ring_levels_v")
    dc, pump_levels, code_levels = need(data, "pump_dc", "pump", "pump_codes")
    vpre, vcen = need(dc, "vpre", "vcen")
    if not 0 < vcen < vpre < vdd:
        raise FitError(f"VCEN {vcen} V and VPRE {vpre} V are not in order below VDD")
    loads_ff = [load * 1e15 for load in loads]
    vmid, vspan = 0.5 * vdd, 0.5 * vdd - 0.15
    points = [(run["band"], level, period, len(run["levels"]) == 1) for run in ring_runs
              for level, period in zip(run["levels"], run["periods_ps"])]
    extra_ff = fit_switch_load(points, loads_ff, vmid, vspan)
    loads_ff = [load + extra_ff for load in loads_ff]
    a, b, residual, end_residual = fit_ring(points, loads_ff, vmid, vspan, END_WEIGHT)
    ring = {"a": a, "b": b, "vmid": vmid, "vspan": vspan, "loads": loads_ff}
    window = fit_window(ring_runs)
    carry_periods, carry_rows, carry_notes = fit_carry(ring_runs)
    pump_vctrl, charge, cap_ff = pump_table(pump_levels)
    win_low, win_high = window_thresholds(pump_levels)
    vlo, vhi = 0.15, vdd - 0.15
    gains = dc_gains(dc, [vlo, 0.5 * (vlo + vhi), vhi])
    # the DC currents are at 0.15 V, mid-range and VDD - 0.15 V; carry them to the pump levels
    to_levels = lambda values: list(np.interp(pump_vctrl, gains["vctrl"], values))
    zero_charge, down_width, up_width = code_charges(
        code_levels, pump_vctrl, charge,
        {key: to_levels(gains[key]) for key in ("trim_low", "trim_high", "down_ua", "up_ua")})
    params = {
        "VDD_V": vdd, "VPRE_V": vpre, "VCEN_V": vcen, "CF_FF": cap_ff, "SUPPLY_SENS": SUPPLY_SENS,
        "RING_VMID": vmid, "RING_VSPAN": vspan, "RING_A": a, "RING_B": b,
        "BANK_LOAD_FF": loads_ff,
        "SEL_EARLY_PS": list(window["sel_early_ps"]), "BACKUP_PS": list(window["backup_ps"]),
        "SEL_LATE_PS": list(window["sel_late_ps"]),
        "CARRY_BANDS": len(carry_periods), "CARRY_PERIOD_PS": carry_periods,
        "CARRY_ERRORS": len(CARRY_ERRORS_PS),
        "CARRY_ERROR_PS": [float(error) for error in CARRY_ERRORS_PS], "CARRY_PS": carry_rows,
        "PFD_HOLD_PS": PFD_HOLD_PS, "PFD_CLEAR_PS": PFD_CLEAR_PS, "LEAD_OFFSET_PS": 0.0,
        "WIN_LOW_PS": win_low, "WIN_HIGH_PS": win_high,
        "PUMP_ERRORS": len(PUMP_ERRORS_PS), "PUMP_ERROR_PS": [float(e) for e in PUMP_ERRORS_PS],
        "PUMP_VCTRL_V": pump_vctrl, "PUMP_CHARGE_FC": charge,
        "PUMP_UP_UA": to_levels(gains["up_ua"]), "PUMP_DOWN_UA": to_levels(gains["down_ua"]),
        "ICP_GAIN": [to_levels(row) for row in gains["icp_gain"]],
        "TRIM_LOW": to_levels(gains["trim_low"]), "TRIM_HIGH": to_levels(gains["trim_high"]),
        "PUMP_ZERO_FC": zero_charge, "PUMP_DOWN_WIDTH_PS": down_width, "PUMP_UP_WIDTH_PS": up_width,
    }
    report = {"ring_residual_pct": residual, "end_residual_pct": end_residual,
              "switch_load_ff": extra_ff, "lead_misreads": lead_misreads(pump_levels),
              "cf_netlist_ff": data.get("cf_netlist_ff"), "carry_notes": carry_notes}
    return params, report


# the generated include

def sv_value(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return str(value)
    if isinstance(value, (list, tuple)):
        return "'{" + ", ".join(sv_value(item) for item in value) + "}"
    text = repr(float(value))
    return text if ("." in text or "e" in text) else text + ".0"


def sv_shape(value):
    shape = ""
    while isinstance(value, (list, tuple)):
        shape += f" [{len(value)}]"
        value = value[0]
    return shape


def render(params, source):
    lines = ["// generated by model/fit.py, do not edit",
             f"// fitted from {source}"]
    for name, value in params.items():
        kind = "int" if isinstance(value, int) else "real"
        lines.append(f"localparam {kind} {name}{sv_shape(value)} = {sv_value(value)};")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            data = json.load(handle)
        params, report = fit(data)
    except (OSError, ValueError, FitError) as error:
        print(f"fit failed: {error}", file=sys.stderr)
        return 1
    with open(argv[2], "w") as handle:
        handle.write(render(params, f"the {data.get('corner', '?')} block runs"))
    print(f"ring fit residual {report['ring_residual_pct']:.2f} % (end bands "
          f"{report['end_residual_pct']:.2f} %), VCTRL capacitance "
          f"{params['CF_FF']:.1f} fF, WIN {params['WIN_LOW_PS']:.1f} to {params['WIN_HIGH_PS']:.1f} ps",
          file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
