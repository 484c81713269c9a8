#!/usr/bin/env python3
"""Agree bench: the model bench's fit, then the whole loop on transistors and the model from the same start.

Prints step_error_pct, g_late, g_early, bw_transistor_low_mhz and
bw_transistor_high_mhz, and at ss (or with AGREE_PULL_IN=1) pull_in_cycles.
Run from the project's root by signoff, with the corner's SIGNOFF_* variables set.
"""

import math
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))

import blocks  # noqa: E402
import fit  # noqa: E402
import run  # noqa: E402

RATIO = 16
TREF_PS = run.TREF_PS
STEP_PS = 15.0            # REF phase step, inside the injection range of every corner
STEP_AT = 5               # compare whose REF edge comes late
BACK_AT = 12              # compare whose REF edge is back on time
COMPARES = 18             # compares of the step run
PULL_COMPARES = 12        # compares of each pull-in run
SETTLE_LIMIT = 54         # pumped compares in which SETTLE must first see WIN
EDGE_PS = 20.0            # REF rise and fall time at the source
T_RAMP_NS, T_RELEASE_NS, T_REF_NS, T_ENABLE_NS = 0.5, 4.8, 5.2, 6.2


class AgreeError(Exception):
    pass


# codes and start points

def table_icp(band, ratio, package):
    """ICP that the logic's table gives for the band at the ratio, from jurtick_pkg.sv."""
    with open(package) as handle:
        text = handle.read()
    found = re.search(rf"ICP_RATIO_{ratio}\s*=\s*16'h([0-9A-Fa-f]{{4}})\s*;", text)
    if not found:
        raise AgreeError(f"no ICP_RATIO_{ratio} word in {package}")
    word = int(found.group(1), 16)
    return (word >> (2 * (band >> 3))) & 3


def preset_value(text, name, cap_scale):
    """A corner's value of a preset parameter {cap_scale > 1.1 ? SS : (cap_scale < 0.9 ? FF : TT)}."""
    found = re.search(rf"^\.param\s+{name}\s*=\s*\{{\s*cap_scale\s*>\s*1\.1\s*\?\s*([0-9.eE+-]+)\s*:"
                      rf"\s*\(\s*cap_scale\s*<\s*0\.9\s*\?\s*([0-9.eE+-]+)\s*:\s*([0-9.eE+-]+)\s*\)\s*\}}\s*$",
                      text, re.M)
    if not found:
        raise AgreeError(f"preset parameter {name} not found in the expected form")
    if cap_scale != cap_scale:
        raise AgreeError("the corner's cap_scale is not known")
    slow, fast, typical = (float(value) for value in found.groups())
    return slow if cap_scale > 1.1 else (fast if cap_scale < 0.9 else typical)


def lock_point(params, band, preset):
    """VCTRL at which the band runs the loop at N times REF on transistors.

    The fit of the ring runs misses the whole loop's lock voltage by a few
    mV (the loop decks' chgtol, the mux in lock), more than a cycle's worth
    of error, so the fit's lock voltage is moved by what it misses on the
    preset band, where the loop bench measured the lock voltage.
    preset: (band, vctrl_lock) of bench/preset.inc at the corner.
    """
    ring, low, high = run.ring_of(params), 0.15, params["VDD_V"] - 0.15
    fitted = fit.lock_vctrl(band, RATIO, ring, low, high)
    anchor = fit.lock_vctrl(preset[0], RATIO, ring, low, high)
    if fitted is None or anchor is None:
        raise AgreeError(f"the fit puts no lock point on band {band} or {preset[0]} inside the range")
    return fitted + preset[1] - anchor, preset[1] - anchor


def model_scale(params, band, vctrl, relative=0.0):
    """Ring speed that puts the model's band at N times REF, times 1 + relative, at vctrl."""
    return fit.ring_period(vctrl, band, run.ring_of(params)) / (TREF_PS / RATIO) * (1.0 + relative)


# decks

def reference_source(tref_ps, count, shifts):
    """PWL of REF from T_REF_NS, count pulses, each rising edge moved by shifts(k) ps."""
    points = ["0 0"]
    for k in range(count):
        rise = T_REF_NS * 1e3 + k * tref_ps + shifts(k)
        fall = rise + tref_ps / 2
        for at, level in ((rise, "0"), (rise + EDGE_PS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_PS, "0")):
            points.append(f"{at * 1e-12:.6e} {level}")
    return "Vrefs REFS 0 pwl(" + " ".join(points) + ")"


def deck_setup(band, trim, icp, vctrl, tref_ps, compares, shifts, pump_ns):
    params = {"tref": f"{tref_ps * 1e-12:.6e}", "t_ramp": f"{T_RAMP_NS}n",
              "t_release": f"{T_RELEASE_NS}n", "t_enable": f"{T_ENABLE_NS}n",
              "t_pump": f"{pump_ns}n", "band": band, "trim": trim, "icp": icp,
              "vctrl_ic": f"{vctrl:.5f}"}
    options = [f".include {os.path.join(ROOT, 'spice', 'mdll.sp')}",
               f".include {os.path.join(HERE, 'agree_drive.inc')}",
               reference_source(tref_ps, compares + 3, shifts)]
    return params, options


def ramp_droop(folder, band, trim, icp, vctrl):
    """How far VCTRL falls from its initial condition while the supply ramps.

    The supply's ramp couples VCTRL down by 1 to 6 mV, more than a cycle's
    worth of error, so the loop decks start that much higher. A run of the
    ramp alone, 1.5 ns, measures it.
    """
    params, options = deck_setup(band, trim, icp, vctrl, TREF_PS, 1, lambda k: 0.0, 10.0)
    tail = [".control", "set num_threads=1", "save v(vctrl)", "tran 3p 1.5n 0 3p",
            "let v_ramp = -1", "meas tran v_ramp find v(vctrl) at=1.4n",
            "if v_ramp > 0", "  echo \"vctrl_after_ramp = $&v_ramp\"", "end", ".endc"]
    started, cpu = time.time(), child_cpu()
    path = blocks.run_deck(folder, "loop_ramp", "agree.sp", params, tail=tail, options=options)
    with open(os.path.join(path, "run.log")) as handle:
        after = read_figure(handle.read(), "vctrl_after_ramp")
    return vctrl - after, time.time() - started, child_cpu() - cpu


def read_figure(text, name):
    """The value of the last 'name = number' line; a missing or garbled one fails."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise AgreeError(f"no {name} in the run's log")
    try:
        return float(found[-1])
    except ValueError:
        raise AgreeError(f"{name} = {found[-1]} is not a number")


def loop_deck(folder, name, band, trim, icp, vctrl, tref_ps, compares, shifts, pump_ns):
    """Whole loop on transistors from vctrl; returns the rows of its cycles.txt."""
    params, options = deck_setup(band, trim, icp, vctrl, tref_ps, compares, shifts, pump_ns)
    tail = [".control",
            "set num_threads=1",
            "save v(vdd) i(vdd) v(vctrl) v(xdut.refg) v(xdut.fbg)",
            f"let tref = {tref_ps * 1e-12:.6e}",
            f"let t_first = {T_REF_NS}n + tref/2",
            f"let ncycles = {compares}",
            "let t_end = t_first + (ncycles - 0.5)*tref + 0.6n",
            "tran 3p $&t_end 0 3p",
            "let full = v(vdd)[length(v(vdd))-1]",
            "let half = full/2",
            ".endc",
            f".include {os.path.join(ROOT, 'bench', 'lock_measure.inc')}"]
    started, cpu = time.time(), child_cpu()
    path = blocks.run_deck(folder, name, "agree.sp", params, tail=tail, options=options)
    rows = read_cycles(os.path.join(path, "cycles.txt"), compares)
    return rows, time.time() - started, child_cpu() - cpu


def read_cycles(path, compares):
    """cycles.txt of lock_measure.inc: (cycle, t_ref_ns, error_ps, vctrl_v) for every compare."""
    if not os.path.exists(path):
        raise AgreeError(f"{path} was not written in this run")
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not lines or lines[0].split() != ["cycle", "t_ref_ns", "error_ps", "vctrl_v"]:
        raise AgreeError(f"{path}: no header")
    rows = []
    for line in lines[1:]:
        fields = line.split()
        try:
            rows.append((int(float(fields[0])), float(fields[1]) * 1e9, float(fields[2]),
                         float(fields[3])))
        except (ValueError, IndexError):
            raise AgreeError(f"{path}: line {line!r} not understood")
    if [row[0] for row in rows] != list(range(1, compares + 1)):
        raise AgreeError(f"{path}: {len(rows)} compares, {compares} expected")
    return rows


def child_cpu():
    """CPU seconds of every finished child process so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# model runs

def parse_model(text, key, count):
    """Lines 'KEY n error e vctrl v ...' of a model run, n from 0 or 1 in order."""
    rows = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0] == key and fields[2] == "error" and fields[4] == "vctrl":
            try:
                rows.append((int(fields[1]), float(fields[3]), float(fields[5])))
            except ValueError:
                raise AgreeError(f"model line {line!r} not understood")
    if len(rows) != count or [row[0] for row in rows] != list(range(rows[0][0] if rows else 0,
                                                                     (rows[0][0] if rows else 0) + count)):
        raise AgreeError(f"model run: {len(rows)} '{key}' lines in order, {count} expected")
    return rows


def run_model(binary, folder, name, args):
    log_path = os.path.join(folder, f"{name}.log")
    with open(log_path, "w") as handle:
        code = subprocess.call([binary] + args, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log_path) as handle:
        text = handle.read()
    if code != 0 or "%Error" in text or "%Fatal" in text:
        lines = [line for line in text.splitlines() if "%" in line]
        raise AgreeError(f"model run {name} failed (exit {code}): {lines[:2]}")
    return text


# figures

def deviations(errors, before):
    """Errors less the mean of the before cycles that precede the first step."""
    if len(before) < 2:
        raise AgreeError("fewer than two cycles before the step")
    steady = sum(before) / len(before)
    return [error - steady for error in errors], steady


def step_error_pct(transistor, model, step_ps):
    """Largest difference of two step responses (deviations, cycle by cycle), in percent of the step."""
    if len(transistor) != len(model) or not transistor:
        raise AgreeError(f"responses of {len(transistor)} and {len(model)} cycles can't be compared")
    if step_ps <= 0:
        raise AgreeError("the step must be positive")
    return max(abs(t - m) for t, m in zip(transistor, model)) / step_ps * 100.0


def step_gains(errors, step_at, back_at):
    """G from the decay after each step, (ring late, ring early).

    errors: the error of every compare, the first REF step at index
    step_at and the step back at back_at. A REF edge late makes that
    compare read the ring early, and the loop then runs late while it
    decays; the step back does the opposite. Both decays are taken
    against the steady error before the first step.
    """
    before = [(k - step_at, error) for k, error in enumerate(errors[:step_at]) if step_at - k <= 3]
    late_side = before + [(k - step_at, error) for k, error in enumerate(errors)
                          if step_at <= k < back_at]
    early_side = before + [(k - back_at, error) for k, error in enumerate(errors) if k >= back_at]
    gains = []
    for side, sign in ((late_side, 1.0), (early_side, -1.0)):
        steady = sum(error for cycle, error in side if cycle < 0) / len([c for c, _ in side if c < 0])
        tail = [error - steady for cycle, error in side if cycle >= 2]
        if tail and sum(tail) * sign < 0:
            raise AgreeError("the loop decays from the wrong side after a step")
        try:
            gains.append(run.decay_gain(side))
        except run.BenchError as error:
            raise AgreeError(str(error))
    return gains[0], gains[1]


def pull_cycles(errors, win_low, win_high):
    """1-based index of the first compare inside WIN, or None."""
    for index, error in enumerate(errors, 1):
        if win_low < error < win_high:
            return index
    return None


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return "\n".join(lines)


# the bench

def step_run(params, folder, binary, log, band, trim, icp, vctrl):
    late = lambda k: STEP_PS if STEP_AT <= k < BACK_AT else 0.0
    # The pump comes on after the first compare: the ring's first cycle after
    # its release is short (start_release), and that compare would kick VCTRL
    # like a phase step of its own.
    pump_ns = T_REF_NS + TREF_PS * 1e-3 + 1.2
    droop, wall, cpu = ramp_droop(folder, band, trim, icp, vctrl)
    log(f"the supply's ramp takes VCTRL {droop * 1e3:.2f} mV down ({wall:.0f} s, {cpu:.0f} s of CPU), "
        f"so the step run starts at {vctrl + droop:.4f} V")
    rows, wall, cpu = loop_deck(folder, "loop_step", band, trim, icp, vctrl + droop, TREF_PS, COMPARES,
                                late, pump_ns)
    log(f"step run on transistors: {COMPARES} compares, {wall:.0f} s, "
        f"{cpu:.0f} s of CPU")
    errors_t = [row[2] for row in rows]
    vctrl_t = [row[3] for row in rows]
    locked_at = vctrl_t[STEP_AT - 1]

    # the model from the same start: locked on the same band and trim at that VCTRL
    settle = 4
    text = run_model(binary, folder, "model_step",
                     [f"+lock_band={band}", f"+lock_trim={trim}", f"+ratio={RATIO}",
                      f"+scale={model_scale(params, band, locked_at):.7f}",
                      f"+cycles={COMPARES - STEP_AT + 1 + settle}", f"+step_at={settle}",
                      f"+back_at={settle + BACK_AT - STEP_AT}", f"+ref_step_ps={STEP_PS}"])
    point = re.search(r"^point band (\d+) icp (\d+) trim (\d+) vctrl ([0-9.]+)", text, re.M)
    if not point or int(point.group(1)) != band or int(point.group(3)) != trim:
        raise AgreeError("the model did not lock on the band and trim given")
    if int(point.group(2)) != icp:
        raise AgreeError(f"the model's logic picked ICP {point.group(2)}, the deck ran {icp}")
    model_rows = parse_model(text, "cycle", COMPARES - STEP_AT + 1 + settle)
    errors_m = [row[1] for row in model_rows]
    vctrl_m = [row[2] for row in model_rows]

    dev_t, steady_t = deviations(errors_t[STEP_AT - 1:], errors_t[STEP_AT - 4:STEP_AT - 1])
    dev_m, steady_m = deviations(errors_m[settle:], errors_m[:settle])
    pct = step_error_pct(dev_t, dev_m, STEP_PS)
    sign_late, sign_early = run.sign_gains(params, band, float(point.group(4)), icp, trim, steady_m)

    cells = []
    for k, (cycle, _, error, volts) in enumerate(rows):
        index = k - (STEP_AT - 1) + settle
        step_t = (vctrl_t[k + 1] - volts) * 1e3 if k + 1 < len(rows) else None
        model_cells = ["", "", ""]
        if 0 <= index < len(errors_m):
            step_m = (vctrl_m[index] - vctrl_m[index - 1]) * 1e3 if index > 0 else None
            model_cells = [f"{errors_m[index]:.2f}", f"{step_m:+.2f}" if step_m is not None else "",
                           f"{dev_t[k - STEP_AT + 1] - dev_m[index - settle]:+.2f}"
                           if k >= STEP_AT - 1 else ""]
        cells.append([str(cycle), f"{error:.2f}", f"{step_t:+.2f}" if step_t is not None else "",
                      model_cells[0], model_cells[1], model_cells[2]])
    log("compares on transistors and in the model (REF late by "
        f"{STEP_PS:.0f} ps from compare {STEP_AT}, back at {BACK_AT}; VCTRL step of each compare, "
        "difference of the deviations from each side's steady error):\n"
        + table(["compare", "transistor error (ps)", "transistor VCTRL step (mV)", "model error (ps)",
                 "model VCTRL step (mV)", "difference (ps)"], cells))
    log(f"steady error before the step {steady_t:.2f} ps on transistors at VCTRL {locked_at:.4f} V, "
        f"{steady_m:.2f} ps in the model at {float(point.group(4)):.4f} V")
    log(f"step_error_pct {pct:.1f} over compares {STEP_AT} to {COMPARES}")
    figures = {"step_error_pct": pct}
    gm_late, gm_early = step_gains(errors_m, settle, settle + BACK_AT - STEP_AT)
    log(f"model: G from its step response late {gm_late:.3f}, early {gm_early:.3f}; from the pump's "
        f"slope at its lock point late {sign_late:.3f}, early {sign_early:.3f}")
    # a response that can't give a G leaves the figures out and the rows unmeasured
    try:
        g_late, g_early = step_gains(errors_t, STEP_AT - 1, BACK_AT - 1)
    except AgreeError as error:
        log(f"no G on transistors: {error}")
        return figures, droop
    log(f"G on transistors: ring late {g_late:.3f} ({run.bandwidth_mhz(g_late):.2f} MHz), "
        f"ring early {g_early:.3f} ({run.bandwidth_mhz(g_early):.2f} MHz)")
    figures.update(g_late=g_late, g_early=g_early,
                   bw_transistor_low_mhz=run.bandwidth_mhz(min(g_late, g_early)),
                   bw_transistor_high_mhz=run.bandwidth_mhz(max(g_late, g_early)))
    return figures, droop


def pull_run(params, folder, binary, log, band, trim, icp, vcen, offset, droop):
    """Pull-in from the worst start of each sign, transistors against the model."""
    ring = run.ring_of(params)
    period_vcen = fit.ring_period(vcen - offset, band, ring)  # the loop runs as the fit does offset lower
    counts = {}
    for name, _, _, residual in run.residual_cases(params, RATIO):
        # REF's period puts the ring at VCEN off by the residual
        tref_ps = round(RATIO * period_vcen * (1.0 + residual), 1)
        rows, wall, cpu = loop_deck(folder, f"loop_pull_{name}", band, trim, icp, vcen + droop, tref_ps,
                                    PULL_COMPARES, lambda k: 0.0, T_REF_NS + 0.2)
        errors_t = [row[2] for row in rows]
        first = errors_t[0]
        text = run_model(binary, folder, f"model_pull_{name}",
                         [f"+lock_band={band}", f"+lock_trim={trim}", f"+ratio={RATIO}",
                          f"+scale={model_scale(params, band, params['VCEN_V'], -first / tref_ps):.7f}",
                          f"+pull_cycles={PULL_COMPARES}"])
        model_rows = parse_model(text, "pull", PULL_COMPARES)
        errors_m = [row[1] for row in model_rows]
        win = (params["WIN_LOW_PS"], params["WIN_HIGH_PS"])
        n_t, n_m = pull_cycles(errors_t, *win), pull_cycles(errors_m, *win)
        cells = [[str(k + 1), f"{errors_t[k]:.1f}", f"{rows[k][3]:.4f}", f"{errors_m[k]:.1f}",
                  f"{model_rows[k][2]:.4f}"] for k in range(PULL_COMPARES)]
        log(f"pull-in {name}, start {residual * 100:+.2f}% (REF period {tref_ps:.1f} ps), "
            f"{wall:.0f} s, {cpu:.0f} s of CPU; first compare inside WIN: "
            f"transistors {n_t if n_t else 'none in ' + str(PULL_COMPARES)}, model "
            f"{n_m if n_m else 'none in ' + str(PULL_COMPARES)}\n"
            + table(["compare", "transistor error (ps)", "transistor VCTRL (V)", "model error (ps)",
                     "model VCTRL (V)"], cells))
        counts[name] = n_t
    return counts


def main(argv):
    if len(argv) != 1:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    corner = os.environ.get("SIGNOFF_CORNER", "")
    pull = corner == "ss" or os.environ.get("AGREE_PULL_IN") == "1"
    summary = open(os.path.join(folder, "agree.txt"), "w")

    def log(text):
        print(text, file=sys.stderr, flush=True)
        summary.write(text + "\n")
        summary.flush()

    started = time.time()
    try:
        params = run.fit_at_corner(folder, log)
        with open(os.path.join(ROOT, "bench", "preset.inc")) as handle:
            preset_text = handle.read()
        cap_scale = float(os.environ.get("SIGNOFF_CAP_SCALE", "nan"))
        preset = (int(preset_value(preset_text, "band", cap_scale)),
                  preset_value(preset_text, "vctrl_lock", cap_scale))
        trim = int(preset_value(preset_text, "trim", cap_scale))
        band = run.search_band(params, RATIO, 1.0)
        icp = table_icp(band, RATIO, os.path.join(ROOT, "rtl", "jurtick_pkg.sv"))
        vctrl, offset = lock_point(params, band, preset)
        log(f"band {band} from the model's search at N = {RATIO}, ICP {icp:02b} from the logic's table, "
            f"trim {trim}; lock at {vctrl:.4f} V, the fit's lock voltage moved by {offset * 1e3:+.1f} mV, "
            f"what it misses on band {preset[0]} against the loop bench's {preset[1]:.4f} V")
        binary = run.build_model(folder, os.path.join(ROOT, "rtl"), log)
        figures, droop = step_run(params, folder, binary, log, band, trim, icp, vctrl)
        if pull:
            counts = pull_run(params, folder, binary, log, band, trim, icp, params["VCEN_V"], offset,
                              droop)
            if all(counts.values()):
                figures["pull_in_cycles"] = max(counts.values())
            else:
                log("pull-in: no compare inside WIN within the run for "
                    + ", ".join(name for name, count in counts.items() if not count))
    except (blocks.BlockError, fit.FitError, run.BenchError, AgreeError, OSError, KeyError,
            ValueError) as error:
        log(f"agree bench failed: {error}")
        return 1
    log(f"agree bench took {time.time() - started:.0f} s, {child_cpu():.0f} s of CPU in its simulations and builds")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
