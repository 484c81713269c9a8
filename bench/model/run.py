#!/usr/bin/env python3
"""Model bench: block runs at the corner, fit, the real-number model in Verilator, loop figures.

Prints lock_time_us, bw_min_mhz, bw_max_mhz and complex_roots. Run from the project's root
by signoff, with the corner's SIGNOFF_* variables set.
"""

import json
import math
import os
import re
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import fit  # noqa: E402

TREF_PS = 4000.0
FREF_MHZ = 250.0
RATIOS = (12, 16, 20)
STEP_REL = 0.002          # ring speed step once locked, about 8 ps of error
STEP_BACK = 40            # cycle of the step back
EDGE_MARGIN = 0.002       # how far inside a search decision the worst cases sit
BW_TOLERANCE = 0.10       # step response against the small-signal figure
SMALL_PS = 5.0            # error span of the small-signal slopes, as the step response decays through
BW_ROWS_MHZ = (4.0, 16.0)   # the bandwidth rows, which the ICP advice centres in
RTL_FILES = ["jurtick_pkg.sv", "jurtick_sync.sv", "jurtick_reset_sync.sv", "jurtick_lor.sv",
             "jurtick_regs.sv", "jurtick_seq.sv", "jurtick_ctrl.sv"]
MODEL_FILES = ["mdll_pkg.sv", "mdll_ring.sv", "mdll_divider.sv", "mdll_mux.sv", "mdll_pfd.sv",
               "mdll_pump.sv", "mdll_lpf.sv", "mdll_model.sv", "mdll_tb.sv"]


class BenchError(Exception):
    pass


# the model's equations, for the figures

def pump_charge(params, error, vctrl, icp, trim):
    """Python twin of pump_charge_fc in model/mdll_pkg.sv, matched pump."""
    levels = params["PUMP_VCTRL_V"]
    seg = 1 if vctrl > levels[1] else 0

    def between(low, high):
        return low + (high - low) * (vctrl - levels[seg]) / (levels[seg + 1] - levels[seg])

    def at_level(level, at):
        errors, charges = params["PUMP_ERROR_PS"], params["PUMP_CHARGE_FC"][level]
        k = 0
        while k < len(errors) - 2 and at > errors[k + 1]:
            k += 1
        return charges[k] + (charges[k + 1] - charges[k]) * (at - errors[k]) / (errors[k + 1] - errors[k])

    def at_vctrl(values):
        return between(values[seg], values[seg + 1])

    about_zero = between(at_level(seg, error), at_level(seg + 1, error)) \
        - between(at_level(seg, 0.0), at_level(seg + 1, 0.0))
    down = at_vctrl(params["PUMP_DOWN_UA"])
    low = at_vctrl(params["TRIM_LOW"])
    high = at_vctrl(params["TRIM_HIGH"])
    trim_gain = 1.0 + (high - low) * (trim - 32.0) / 63.0
    down_width = max(-error, 0.0) + at_vctrl(params["PUMP_DOWN_WIDTH_PS"])
    gain = at_vctrl(params["ICP_GAIN"][icp])
    zero = at_vctrl(params["PUMP_ZERO_FC"][icp])
    return gain * (about_zero - (trim_gain - 1.0) * down * down_width * 1e-3) + zero


def ring_of(params):
    return {"a": params["RING_A"], "b": params["RING_B"], "vmid": params["RING_VMID"],
            "vspan": params["RING_VSPAN"], "loads": params["BANK_LOAD_FF"]}


def loop_gain(params, band, vctrl, icp, trim, step_ps=10.0):
    """G = Tref K_rel (dQ/de) / C_f at the lock point, from the fitted small-signal slope."""
    k_rel = fit.relative_gain(vctrl, band, ring_of(params))
    slope = (pump_charge(params, step_ps, vctrl, icp, trim)
             - pump_charge(params, -step_ps, vctrl, icp, trim)) / (2 * step_ps)
    return TREF_PS * k_rel * slope / params["CF_FF"]


def sign_gains(params, band, vctrl, icp, trim, steady_ps, step_ps=10.0):
    """G of each sign about the steady error: (ring late, ring early).

    The pump's charge is not odd in the error, so a first-order loop
    decays at its slope on the side that the error is on.
    """
    k_rel = fit.relative_gain(vctrl, band, ring_of(params))
    at = lambda error: pump_charge(params, error, vctrl, icp, trim)
    scale = TREF_PS * k_rel / params["CF_FF"]
    return (scale * (at(steady_ps + step_ps) - at(steady_ps)) / step_ps,
            scale * (at(steady_ps) - at(steady_ps - step_ps)) / step_ps)


def has_carry(params):
    return any(value != 0.0 for row in params["CARRY_PS"] for value in row)


def carry_slopes(params, period, steady_ps, step_ps=10.0):
    """Slope of the injection carry F(e) about the steady error: (ring late, ring early)."""
    carry = {"periods": params["CARRY_PERIOD_PS"], "rows": params["CARRY_PS"]}
    at = lambda error: fit.carry_at(error, period, carry)
    return ((at(steady_ps + step_ps) - at(steady_ps)) / step_ps,
            (at(steady_ps) - at(steady_ps - step_ps)) / step_ps)


def sign_roots(params, band, vctrl, icp, trim, steady_ps, period):
    """Each sign's loop about the steady error: [(pump G, carry, MHz, complex)] for (late, early).

    The pump's charge and the carry are both curved, so their slopes are
    taken over SMALL_PS each side of the steady error, the errors that the
    model's 0.2% step response decays through. Each side's G and c give the
    roots of z^2 - (1 + c - G) z + c = 0, and its bandwidth is that of the
    larger root.
    """
    pumps = sign_gains(params, band, vctrl, icp, trim, steady_ps, SMALL_PS)
    carries = carry_slopes(params, period, steady_ps, SMALL_PS)
    cases = []
    for side, pump, carry in zip(("late", "early"), pumps, carries):
        try:
            mhz, ringing = fit.loop_bandwidth_mhz(pump, carry, FREF_MHZ)
        except fit.FitError as error:
            raise BenchError(f"band {band}, ring {side}: {error}")
        cases.append((pump, carry, mhz, ringing))
    return cases


def step_roots(errors, up_at, back_at):
    """G, c, MHz and complex of the model's own step response: (late, early).

    errors: (cycle, error_ps). The ring speeds up at cycle up_at, so the
    error decays from the early side, and from the late side after the
    step back at back_at.
    """
    cycles = [cycle for cycle, _ in errors]
    if up_at not in cycles or back_at not in cycles:
        raise BenchError("the step response lacks the compares of its steps")
    try:
        (early, late), _, _ = fit.fit_compares([error for _, error in errors],
                                               [cycles.index(up_at), cycles.index(back_at)])
        return tuple((gain, carry) + fit.loop_bandwidth_mhz(gain, carry, FREF_MHZ)
                     for gain, carry in (late, early))
    except fit.FitError as error:
        raise BenchError(f"step response: {error}")


def worst(values):
    """The largest of a list of figures; a missing one fails."""
    if not values or any(value is None or not math.isfinite(value) for value in values):
        raise BenchError(f"a figure is missing among {values}")
    return max(values)


def pump_reach(params, reaches):
    """The largest error that the pump took in the runs, which its fit must cover."""
    reach = worst(reaches)
    covered = max(abs(error) for error in params["PUMP_ERROR_PS"])
    if reach > covered:
        raise BenchError(f"the pump took errors out to {reach:.0f} ps, beyond the "
                         f"{covered:.0f} ps of its fit")
    return reach


# search residuals

def search_band(params, ratio, scale):
    """Band the search ends on: the slowest whose period at VPRE is not longer than Tref/N."""
    ring, vpre = ring_of(params), params["VPRE_V"]
    fast = [band for band in range(64) if fit.ring_period(vpre, band, ring) / scale <= TREF_PS / ratio]
    return max(fast) if fast else 0


def start_vctrl(params):
    """VCTRL as SETTLE begins: the band's centre tap where the fit has one, else VPRE."""
    return params.get("VCEN_V", params["VPRE_V"])


def band_step(params, band):
    """Relative frequency step from band to band + 1 at VPRE, from the ring fit."""
    ring, vpre = ring_of(params), params["VPRE_V"]
    return fit.ring_period(vpre, band + 1, ring) / fit.ring_period(vpre, band, ring) - 1.0


def residual_cases(params, ratio):
    """Ring speeds and SETTLE shifts for the worst search residual of each sign.

    The search ends on band c. Fast: band c + 1 is just too slow at VPRE;
    slow: band c is just fast enough there. Either way the ring's speed
    then moves as SETTLE begins, so that its first compare from the start
    voltage sees the larger band step on either side of c, fast and slow,
    or what the search alone leaves where that is more. A step covers half
    a step of residual from a centred start and a last vote gone wrong. A
    search that would end on the slowest band is moved to the one above
    it, so both cases have a slower band. Returns (name, scale, shift,
    residual) for each.
    """
    ring = ring_of(params)
    vpre, vstart = params["VPRE_V"], start_vctrl(params)
    target = TREF_PS / ratio
    band = min(search_band(params, ratio, 1.0), 62)
    steps = [band_step(params, lower) for lower in (band - 1, band) if lower >= 0]
    if not steps or min(steps) <= 0:
        raise BenchError(f"ratio {ratio}: band steps about band {band} are not positive: {steps}")
    largest = max(steps)
    cases = []
    for name, period, margin, sign in (
            ("fast", fit.ring_period(vpre, band + 1, ring), EDGE_MARGIN, 1.0),
            ("slow", fit.ring_period(vpre, band, ring), -EDGE_MARGIN, -1.0)):
        scale = period / (target * (1 + margin))
        natural = scale * target / fit.ring_period(vstart, band, ring) - 1.0
        residual = sign * max(largest, sign * natural)
        cases.append((name, scale, (1.0 + residual) / (1.0 + natural) - 1.0, residual))
    return cases


# the model in Verilator

def build_model(folder, rtl_dir, log):
    sources = [os.path.join(rtl_dir, name) for name in RTL_FILES]
    sources += [os.path.join(ROOT, "model", name) for name in MODEL_FILES]
    missing = [path for path in sources if not os.path.exists(path)]
    if missing:
        raise BenchError(f"model sources missing: {missing}")
    command = ["verilator", "--binary", "--timing", "--assert", "--no-sched-zero-delay",
               "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", "mdll_tb",
               f"-I{folder}", f"-I{os.path.join(ROOT, 'model')}", "--Mdir",
               os.path.join(folder, "obj"), "-o", "mdll_tb", "-j", "1"] + sources
    with open(os.path.join(folder, "verilator.log"), "w") as handle:
        code = subprocess.call(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    binary = os.path.join(folder, "obj", "mdll_tb")
    if code != 0 or not os.path.exists(binary):
        raise BenchError(f"Verilator build failed (exit {code}), see verilator.log")
    log("model built")
    return binary


def run_model(binary, folder, name, args):
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        code = subprocess.call([binary] + args, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, f"{name}.log")) as handle:
        text = handle.read()
    if code != 0 or "%Error" in text or "%Fatal" in text:
        lines = [line for line in text.splitlines() if "%" in line]
        raise BenchError(f"model run {name} failed (exit {code}): {lines[:2]}")
    return parse_run(text, name)


def parse_run(text, name):
    result = {"errors": []}
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "lock_ps" and len(fields) == 2:
            result["lock_ps"] = float(fields[1])
        elif fields[0] == "point" and len(fields) == 9:
            result.update(band=int(fields[2]), icp=int(fields[4]), trim=int(fields[6]),
                          vctrl=float(fields[8]))
        elif fields[0] == "error" and len(fields) == 3:
            result["errors"].append((int(fields[1]), float(fields[2])))
        elif fields[0] == "reach_ps" and len(fields) == 2:
            result["reach_ps"] = float(fields[1])
        elif fields[0] == "status" and len(fields) == 5:
            result["lol"] = int(fields[2])
    needed = ["lock_ps", "band", "icp", "trim", "vctrl", "reach_ps", "lol"]
    missing = [key for key in needed if key not in result]
    if missing or len(result["errors"]) != 90:
        raise BenchError(f"model run {name}: output incomplete, missing {missing}")
    return result


# ICP advice

def icp_table(params, low, high, spread=0.07):
    """For each ratio and band group (band[5:3]), the ICP code that centres the bandwidth.

    The bands are those that the search ends on for ring speeds within
    spread of this corner's. Each locks between VPRE and the voltage at
    which it runs as the next band does at VPRE, and the bandwidth of both
    signs, with the carry, is taken at both. Among the codes whose roots are
    real in every case, the one whose least and greatest bandwidth sit
    furthest inside BW_ROWS_MHZ, in ratio, is chosen; None where no code has
    real roots throughout.
    """
    ring, vpre = ring_of(params), params["VPRE_V"]
    table = {}
    for ratio in RATIOS:
        bands = sorted({search_band(params, ratio, scale)
                        for scale in [1.0 + spread * (k / 10.0 - 1.0) for k in range(21)]})
        row = [None] * 8
        for band in bands:
            if band < 63:
                period = fit.ring_period(vpre, band + 1, ring)
                lowest = brentq_or(lambda v: fit.ring_period(v, band, ring) - period, low, vpre)
            else:
                lowest = low
            for vctrl in (lowest, vpre):
                entry = row[band // 8] or {"bands": [], "cases": {icp: [] for icp in range(4)}}
                entry["bands"].append(band)
                period = fit.ring_period(vctrl, band, ring)
                for icp in range(4):
                    try:
                        cases = sign_roots(params, band, vctrl, icp, 32, 0.0, period)
                        entry["cases"][icp] += [(mhz, ringing) for _, _, mhz, ringing in cases]
                    except BenchError:
                        entry["cases"][icp].append((math.inf, True))
                row[band // 8] = entry
        for entry in row:
            if entry is None:
                continue
            spans = {}
            for icp, cases in entry["cases"].items():
                values = [mhz for mhz, _ in cases]
                spans[icp] = (min(values), max(values), sum(1 for _, ringing in cases if ringing))
            entry["spans"] = spans
            real = [icp for icp in range(4) if spans[icp][2] == 0]
            entry["icp"] = max(real, key=lambda icp: min(math.log(spans[icp][0] / BW_ROWS_MHZ[0]),
                                                         math.log(BW_ROWS_MHZ[1] / spans[icp][1])),
                               default=None)
        table[ratio] = row
    return table


def brentq_or(function, low, high):
    """Root of function between low and high, or low when it has none there."""
    if function(low) * function(high) > 0:
        return low
    return fit.brentq(function, low, high, xtol=1e-5)


def corner_blocks(folder, log):
    """The corner's block runs, run here in the bench's own folder."""
    return blocks.measure_all(os.path.join(folder, "blocks"), log)


def fit_at_corner(folder, log):
    """Block runs at the corner and their fit; writes blocks.json and mdll_params.svh."""
    started = time.time()
    data = corner_blocks(folder, log)
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(data, handle, indent=1)
    params, report = fit.fit(data)
    cf_netlist = data["cf_netlist_ff"]
    if abs(params["CF_FF"] / cf_netlist - 1) > 0.25:
        raise BenchError(f"VCTRL capacitance {params['CF_FF']:.0f} fF is far from the "
                         f"netlist's C_f of {cf_netlist:.0f} fF")
    with open(os.path.join(folder, "mdll_params.svh"), "w") as handle:
        handle.write(fit.render(params, f"the {data['corner']} block runs of the model bench"))
    log(f"ring fit residual {report['ring_residual_pct']:.2f} % in the lock bands, "
        f"{report['end_residual_pct']:.2f} % at the end bands, VCTRL capacitance "
        f"{params['CF_FF']:.1f} fF (C_f {cf_netlist:.1f} fF), WIN {params['WIN_LOW_PS']:.1f} "
        f"to {params['WIN_HIGH_PS']:.1f} ps, LEAD misread at {report['lead_misreads']} errors, "
        f"block runs in {time.time() - started:.0f} s")
    for band, note in report["carry_notes"]:
        log(f"band {band} carry: {note}")
    if not has_carry(params):
        log("no band's carry was measured at this corner, so the model carries none")
    return params


def main(argv):
    rtl_dir = os.path.join(ROOT, "rtl")
    if len(argv) == 3 and argv[1] == "--rtl":
        rtl_dir = os.path.abspath(argv[2])
    elif len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    summary = open(os.path.join(folder, "model.txt"), "w")

    def log(text):
        print(text, file=sys.stderr, flush=True)
        summary.write(text + "\n")
        summary.flush()

    started = time.time()
    try:
        params = fit_at_corner(folder, log)

        low, high = 0.15, params["VDD_V"] - 0.15
        for ratio in RATIOS:
            band = search_band(params, ratio, 1.0)
            vctrl = fit.lock_vctrl(band, ratio, ring_of(params), low, high)
            if vctrl is None:
                log(f"ratio {ratio}: band {band} from the search cannot reach N times REF")
                continue
            cells = []
            for icp in range(4):
                try:
                    cases = sign_roots(params, band, vctrl, icp, 32, 0.0, TREF_PS / ratio)
                    cells.append(f"{icp:02b}: " + "/".join(
                        f"{pump:.3f} ({mhz:.2f}{' complex' if ringing else ''})"
                        for pump, _, mhz, ringing in cases))
                except BenchError:
                    cells.append(f"{icp:02b}: unstable")
            carries = carry_slopes(params, TREF_PS / ratio, 0.0, SMALL_PS)
            log(f"ratio {ratio}: the search should end on band {band}, lock at {vctrl:.3f} V, "
                f"carry late {carries[0]:.3f}, early {carries[1]:.3f}, pump G late/early (MHz) by ICP "
                + ", ".join(cells))
        for ratio, row in icp_table(params, low, high).items():
            cells = []
            for group, entry in enumerate(row):
                if entry is None:
                    cells.append(f"{group}:-")
                    continue
                bands = f"bands {min(entry['bands'])} to {max(entry['bands'])}"
                spans = "; ".join(f"{icp:02b} {lo:.1f} to {hi:.1f}" + (f" ({count} complex)" if count else "")
                                  for icp, (lo, hi, count) in entry["spans"].items())
                code = f"{entry['icp']:02b}" if entry["icp"] is not None else "none"
                cells.append(f"{group}:{code} ({bands}; MHz by code {spans})")
            log(f"ICP for ratio {ratio} by band group: " + ", ".join(cells))

        binary = build_model(folder, rtl_dir, log)
        locks, bandwidths, reaches, complex_cases, misses = [], [], [], [], []
        for ratio in RATIOS:
            # the worst starts first, so their lock times are logged even if the
            # step response then stops at an assertion
            for name, scale, shift, residual in residual_cases(params, ratio):
                case = run_model(binary, folder, f"lock_{ratio}_{name}",
                                 [f"+ratio={ratio}", f"+scale={scale:.6f}", f"+shift={shift:.6f}",
                                  "+step=0.0"])
                natural = (1 + residual) / (1 + shift) - 1
                log(f"ratio {ratio}, start {abs(residual) * 100:.2f}% {name} (the search alone "
                    f"leaves {natural * 100:+.2f}%): lock "
                    f"{case['lock_ps'] / 1e6:.3f} us at band {case['band']}, VCTRL {case['vctrl']:.3f} V, "
                    f"largest pumped error {case['reach_ps']:.0f} ps")
                locks.append(case["lock_ps"])
                reaches.append(case["reach_ps"])
            nominal = run_model(binary, folder, f"lock_{ratio}",
                                [f"+ratio={ratio}", "+scale=1.0", f"+step={STEP_REL}"])
            gain = loop_gain(params, nominal["band"], nominal["vctrl"], nominal["icp"], nominal["trim"])
            steady = sum(error for cycle, error in nominal["errors"] if cycle < 0) / 10.0
            cases = sign_roots(params, nominal["band"], nominal["vctrl"], nominal["icp"], nominal["trim"],
                               steady, TREF_PS / ratio)
            # the ring speeds up at cycle 0, so the error is early, and late after the step back
            stepped = step_roots(nominal["errors"], 0, STEP_BACK)
            texts = []
            for side, (pump, carry, mhz, ringing), (g_step, c_step, mhz_step, ringing_step) in zip(
                    ("late", "early"), cases, stepped):
                texts.append(f"{side} pump G {pump:.3f}, carry {carry:.3f}, {mhz:.2f} MHz"
                             f"{' (complex roots)' if ringing else ''}, step response G {g_step:.3f}, "
                             f"carry {c_step:.3f}, {mhz_step:.2f} MHz{' (complex roots)' if ringing_step else ''}")
                if ringing or ringing_step:
                    complex_cases.append(f"ratio {ratio} {side}")
                if abs(mhz_step / mhz - 1) > BW_TOLERANCE:
                    misses.append(f"ratio {ratio}: step response gives {mhz_step:.2f} MHz against "
                                  f"{mhz:.2f} MHz with the ring {side}, more than "
                                  f"{BW_TOLERANCE * 100:.0f}% apart")
                bandwidths.append(mhz)
            log(f"ratio {ratio}: lock {nominal['lock_ps'] / 1e6:.3f} us at band {nominal['band']}, "
                f"ICP {nominal['icp']}, TRIM {nominal['trim']}, VCTRL {nominal['vctrl']:.3f} V, "
                f"G {gain:.3f}, steady error {steady:.2f} ps; " + "; ".join(texts))
            if nominal["lol"]:
                log(f"ratio {ratio}: loss of lock flagged after the step")
            locks.append(nominal["lock_ps"])
            reaches.append(nominal["reach_ps"])

        log(f"largest pumped error {pump_reach(params, reaches):.0f} ps, fitted out to "
            f"{max(abs(error) for error in params['PUMP_ERROR_PS']):.0f} ps")
        log("complex roots: " + (", ".join(complex_cases) if complex_cases else "none"))
        if misses:
            raise BenchError("; ".join(misses))
        figures = {"lock_time_us": worst(locks) / 1e6, "bw_min_mhz": -worst([-b for b in bandwidths]),
                   "bw_max_mhz": worst(bandwidths), "complex_roots": len(complex_cases)}
    except (blocks.BlockError, fit.FitError, BenchError, OSError, KeyError, ValueError) as error:
        log(f"model bench failed: {error}")
        return 1
    log(f"model bench took {time.time() - started:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
