#!/usr/bin/env python3
"""Agree bench: the model bench's fit, then the whole loop on transistors and the model from the same start.

Prints step_error_pct, G and c of each sign, bw_transistor_low_mhz,
bw_transistor_high_mhz and complex_roots, and at ss (or with AGREE_PULL_IN=1)
pull_in_cycles.
Run from the project's root by signoff, with the corner's SIGNOFF_* variables set.
"""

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
STEP_AT = 6               # compare whose REF edge comes late
BACK_AT = 13              # compare whose REF edge is back on time
COMPARES = 19             # compares of the step run
PULL_CYCLES = 15          # REF cycles of each pull-in run; SETTLE's restarts leave about half compared
EDGE_PS = 20.0            # REF rise and fall time at the source
T_REF_NS = 1.2            # first REF edge; the logic's pre-roll ends before it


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
    preset: (band, vctrl_lock) of bench/loop/preset.inc at the corner.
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
    """PWL of REF from T_REF_NS, count pulses, each rising edge moved by shifts(k) ps.

    Pulse k is compared at compare k - 1 in a LOCK start: pulse 0 starts
    the logic's handover and pulse 1 releases the ring.
    """
    points = ["0 0"]
    for k in range(count):
        rise = T_REF_NS * 1e3 + k * tref_ps + shifts(k)
        fall = rise + tref_ps / 2
        for at, level in ((rise, "0"), (rise + EDGE_PS, "{vdd}"), (fall, "{vdd}"), (fall + EDGE_PS, "0")):
            points.append(f"{at * 1e-12:.6e} {level}")
    return "Vrefs REFS 0 pwl(" + " ".join(points) + ")"


def logic_include(path):
    """The cosim include with the project's root in place of $ROOT, which only signoff's own decks get."""
    with open(path) as handle:
        text = handle.read()
    library = os.path.join(ROOT, "build", "cosim", "jurtick_cosim.so")
    if "$ROOT/build/cosim/jurtick_cosim.so" not in text:
        raise AgreeError(f"{path} does not load the logic from $ROOT/build/cosim")
    if not os.path.exists(library):
        raise AgreeError(f"{library} is not built (make cosim)")
    return text.replace("$ROOT", ROOT).splitlines()


def loop_deck(folder, name, mode, band, trim, vctrl, tref_ps, pulses, shifts, control):
    """Whole loop on transistors with the logic started in mode (2 LOCK, 1 SETTLE).

    A LOCK start holds VCTRL at vctrl through the supply ramp; a SETTLE start
    holds it at VPRE by PRESET until the logic centres it. control: the
    lines that run the transient and set the vectors that lock_measure.inc
    needs. Returns the rows of cycles.txt, the log, and the wall and CPU
    seconds.
    """
    params = {"tref": f"{tref_ps * 1e-12:.6e}", "t_ramp": "0.5n", "t_roll": "0.55n",
              "roll_pulses": 120, "t_por": "0.65n", "t_pclk": f"{T_REF_NS + tref_ps * 1e-3 / 8:.4f}n",
              "start_mode": mode, "ratio_code": 1, "band": band, "trim": trim,
              "vctrl_ic": f"{vctrl:.5f}", "vctrl_start": f"{vctrl:.5f}",
              "hold_on": 1 if mode == 2 else 0, "t_hold": "4.6n"}
    options = [f".include {os.path.join(ROOT, 'spice', 'mdll.sp')}",
               f".include {os.path.join(HERE, 'agree_dut.inc')}",
               *logic_include(os.path.join(ROOT, "bench", "cosim", "logic.inc")),
               f".include {os.path.join(ROOT, 'bench', 'cosim', 'drive.inc')}",
               reference_source(tref_ps, pulses, shifts)]
    tail = [".control",
            "set num_threads=1",
            # with XSPICE devices ngspice lowers trtol to 1; the decks' step control is kept
            "set xtrtol=7",
            "save v(vdd) i(vdd) v(vctrl) v(xdut.refg) v(xdut.fbg) v(pump_en) v(rstb) v(state2) v(state1) "
            "v(state0) v(locked) v(lol) v(lor) v(handed)",
            f"let tref = {tref_ps * 1e-12:.6e}",
            *control,
            ".endc",
            f".include {os.path.join(ROOT, 'bench', 'loop', 'lock_measure.inc')}",
            f".include {os.path.join(ROOT, 'bench', 'cosim', 'state_measure.inc')}"]
    started, cpu = time.time(), child_cpu()
    path = blocks.run_deck(folder, name, "agree.sp", params, tail=tail, options=options)
    with open(os.path.join(path, "run.log")) as handle:
        text = handle.read()
    rows = read_cycles(os.path.join(path, "cycles.txt"))
    return rows, text, time.time() - started, child_cpu() - cpu


def lock_control(compares):
    """A LOCK start: the ring is released on REF pulse 1, and compared from pulse 2 on."""
    return [f"let t_first = {T_REF_NS}n + 1.5*tref",
            f"let ncycles = {compares}",
            "let t_end = t_first + (ncycles - 0.5)*tref + 0.6n",
            "tran 3p $&t_end 0 3p",
            "let full = v(vdd)[length(v(vdd))-1]",
            "let half = full/2"]


def settle_control(stop_ns, step_ps):
    """A SETTLE start: compared from the first REF edge after PUMP_EN rises, as the model's
    rows are, and only on the REF edges that the PFD sees, because SETTLE's pull-in
    restarts the ring."""
    return ["set compares_only",
            f"tran {step_ps}p {stop_ns:.3f}n 0 {step_ps}p",
            "let full = v(vdd)[length(v(vdd))-1]",
            "let half = full/2",
            "let t_pump = -1",
            "meas tran t_pump when v(pump_en)=$&half rise=1 td=1n",
            "if t_pump < 0",
            "  echo \"pull-in failed: PUMP_EN never rose\"",
            "end",
            "let t_first = t_pump",
            f"let ncycles = floor(({stop_ns:.3f}n - 0.6n - t_first)/tref + 0.5)",
            "let t_end = t_first + (ncycles - 0.5)*tref + 0.6n"]


def read_figure(text, name):
    """The value of the last 'name = number' line; a missing or garbled one fails."""
    found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
    if not found:
        raise AgreeError(f"no {name} in the run's log")
    try:
        return float(found[-1])
    except ValueError:
        raise AgreeError(f"{name} = {found[-1]} is not a number")


def read_cycles(path, least=3):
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
    if len(rows) < least or [row[0] for row in rows] != list(range(1, len(rows) + 1)):
        raise AgreeError(f"{path}: {len(rows)} compares, at least {least} in order expected")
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

def step_error_pct(transistor, model, step_ps):
    """Largest difference of two step responses (deviations, cycle by cycle), in percent of the step."""
    if len(transistor) != len(model) or not transistor:
        raise AgreeError(f"responses of {len(transistor)} and {len(model)} cycles can't be compared")
    if step_ps <= 0:
        raise AgreeError("the step must be positive")
    return max(abs(t - m) for t, m in zip(transistor, model)) / step_ps * 100.0


def step_gains(errors, step_index, back_index, settled_from):
    """G, c, MHz and complex for each sign from the compares after the two REF steps.

    A REF edge late at step_index makes that compare read the ring early, and
    the loop then settles from the late side; the step back at back_index
    leaves it settling from the early side. The compares of the lock from
    settled_from to the first step join the fit, which fixes the steady
    error. Returns (late, early, steady, rms), late and early each (G, c,
    MHz, complex).
    """
    try:
        (late, early), steady, rms = fit.fit_compares(errors, [step_index, back_index],
                                                      settled_from=settled_from)
        sides = [(gain, carry) + fit.loop_bandwidth_mhz(gain, carry, run.FREF_MHZ)
                 for gain, carry in (late, early)]
    except fit.FitError as error:
        raise AgreeError(f"the compares after the steps: {error}")
    return sides[0], sides[1], steady, rms


def step_response(errors, step_index, late, early, steady):
    """Errors from step_index on, less the steady error and the settling under way before it.

    The settling is carried on from the two compares before the step, a
    compare at a time by the recursion of the side that it is on (late and
    early: (G, c)). With one compare before the step it is taken as settled
    before that.
    """
    if step_index < 1:
        raise AgreeError("no compare before the step")
    last = errors[step_index - 1] - steady
    before = errors[step_index - 2] - steady if step_index >= 2 else last
    response = []
    for k in range(step_index, len(errors)):
        gain, carry = late if last > 0 else early
        before, last = last, (1.0 + carry - gain) * last - carry * before
        response.append(errors[k] - steady - last)
    return response


def bandwidth_rows(late, early):
    """(low, high, complex): the bandwidth rows from each sign's (G, c, MHz, complex)."""
    return (min(late[2], early[2]), max(late[2], early[2]),
            sum(1 for side in (late, early) if side[3]))


def pull_in_figure(counts):
    """Compares to WIN of the slower start, None unless every start reached WIN."""
    if not counts or not all(counts.values()):
        return None
    return max(counts.values())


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
    late_edges = lambda k: STEP_PS if STEP_AT <= k - 1 < BACK_AT else 0.0
    rows, text, wall, cpu = loop_deck(folder, "loop_step", 2, band, trim, vctrl, TREF_PS, COMPARES + 3,
                                      late_edges, lock_control(COMPARES))
    log(f"step run on transistors, the logic started in LOCK: {len(rows)} compares, {wall:.0f} s, "
        f"{cpu:.0f} s of CPU; logic state at the end {read_figure(text, 'logic_state'):.0f}, "
        f"LOCKED {read_figure(text, 'logic_locked'):.0f}, LOL {read_figure(text, 'logic_lol'):.0f}")
    if len(rows) != COMPARES:
        raise AgreeError(f"the step run compared {len(rows)} edges, {COMPARES} expected")
    errors_t = [row[2] for row in rows]
    vctrl_t = [row[3] for row in rows]

    # the model from the same start: locked on the same band and trim at that VCTRL
    settle = 4
    count = COMPARES - STEP_AT + 1 + settle
    locked_at = vctrl_t[STEP_AT - 1]
    text = run_model(binary, folder, "model_step",
                     [f"+lock_band={band}", f"+lock_trim={trim}", f"+ratio={RATIO}",
                      f"+scale={model_scale(params, band, locked_at):.7f}",
                      f"+cycles={count}", f"+step_at={settle}",
                      f"+back_at={settle + BACK_AT - STEP_AT}", f"+ref_step_ps={STEP_PS}"])
    point = re.search(r"^point band (\d+) icp (\d+) trim (\d+) vctrl ([0-9.]+)", text, re.M)
    if not point or int(point.group(1)) != band or int(point.group(3)) != trim:
        raise AgreeError("the model did not lock on the band and trim given")
    if int(point.group(2)) != icp:
        raise AgreeError(f"the model's logic picked ICP {point.group(2)}, the table gives {icp}")
    model_rows = parse_model(text, "cycle", count)
    errors_m = [row[1] for row in model_rows]
    vctrl_m = [row[2] for row in model_rows]

    # G and c of each sign, and each side's response to the steps alone
    # The first compare on transistors follows the ring's release, not the lock.
    late, early, steady_t, rms_t = step_gains(errors_t, STEP_AT - 1, BACK_AT - 1, 1)
    late_m, early_m, steady_m, rms_m = step_gains(errors_m, settle, settle + BACK_AT - STEP_AT, 0)
    response_t = step_response(errors_t, STEP_AT - 1, late[:2], early[:2], steady_t)
    response_m = step_response(errors_m, settle, late_m[:2], early_m[:2], steady_m)
    pct = step_error_pct(response_t, response_m, STEP_PS)
    sign_late, sign_early = run.sign_gains(params, band, float(point.group(4)), icp, trim, steady_m)

    cells = []
    for k, (cycle, _, error, volts) in enumerate(rows):
        index = k - (STEP_AT - 1) + settle
        step_t = (vctrl_t[k + 1] - volts) * 1e3 if k + 1 < len(rows) else None
        row = [str(cycle), f"{error:.2f}", f"{step_t:+.2f}" if step_t is not None else ""]
        if 0 <= index < len(errors_m):
            step_m = (vctrl_m[index] - vctrl_m[index - 1]) * 1e3 if index > 0 else None
            row += [f"{errors_m[index]:.2f}", f"{step_m:+.2f}" if step_m is not None else ""]
        else:
            row += ["", ""]
        if k >= STEP_AT - 1:
            row += [f"{response_t[k - STEP_AT + 1]:.2f}", f"{response_m[k - STEP_AT + 1]:.2f}"]
        else:
            row += ["", ""]
        cells.append(row)
    log(f"compares on transistors and in the model, REF {STEP_PS:.0f} ps late from compare {STEP_AT} "
        f"and back at {BACK_AT}. The VCTRL step is the one each compare makes (transistors: to the "
        "next REFG edge; model: from the compare before), and each response is the error less the "
        "steady error and the decay under way before the step:\n"
        + table(["compare", "transistors (ps)", "VCTRL step (mV)", "model (ps)", "VCTRL step (mV)",
                 "response, transistors (ps)", "response, model (ps)"], cells))
    log(f"steady error {steady_t:.2f} ps on transistors at VCTRL {locked_at:.4f} V, {steady_m:.2f} ps in "
        f"the model at {float(point.group(4)):.4f} V; rms of the compares' fit {rms_t:.2f} ps on "
        f"transistors, {rms_m:.2f} ps in the model")
    log(f"step_error_pct {pct:.1f} over compares {STEP_AT} to {COMPARES}")
    describe = lambda side: (f"G {side[0]:.3f}, c {side[1]:.3f}, {side[2]:.2f} MHz"
                             + (" (complex roots)" if side[3] else ""))
    log(f"on transistors: ring late {describe(late)}; ring early {describe(early)}")
    log(f"in the model from its run: ring late {describe(late_m)}; ring early {describe(early_m)}; "
        f"pump G from its slope at the lock point late {sign_late:.3f}, early {sign_early:.3f}")
    low, high, ringing = bandwidth_rows(late, early)
    return {"step_error_pct": pct, "g_late": late[0], "g_early": early[0], "c_late": late[1],
            "c_early": early[1], "bw_transistor_low_mhz": low, "bw_transistor_high_mhz": high,
            "complex_roots": ringing}


def pull_run(params, folder, binary, log, band, trim, offset, step_ps):
    """Pull-in from the worst start of each sign, transistors against the model.

    The logic starts in SETTLE on the band, so VCTRL goes from VPRE to VCEN
    as after a search, and REF's period puts the ring at VCEN off by the
    start's residual. Returns the compares to the first inside WIN on
    transistors for each start, None where none was.
    """
    ring = run.ring_of(params)
    # the transistor loop runs as the fit does offset lower
    period_vcen = fit.ring_period(params["VCEN_V"] - offset, band, ring)
    counts = {}
    for name, _, _, residual in run.residual_cases(params, RATIO):
        tref_ps = round(RATIO * period_vcen * (1.0 + residual), 1)
        stop_ns = T_REF_NS + (5 + PULL_CYCLES) * tref_ps * 1e-3 + 0.6
        # a run that loses the ring's edge is a pull-in that failed, and the other start still runs
        try:
            rows, text, wall, cpu = loop_deck(folder, f"loop_pull_{name}", 1, band, trim, params["VPRE_V"],
                                              tref_ps, PULL_CYCLES + 7, lambda k: 0.0,
                                              settle_control(stop_ns, step_ps))
        except (AgreeError, blocks.BlockError) as error:
            partial = os.path.join(folder, f"loop_pull_{name}", "cycles.txt")
            with open(partial) if os.path.exists(partial) else open(os.devnull) as handle:
                log(f"pull-in {name}, start {residual * 100:+.2f}% (REF period {tref_ps:.1f} ps) failed: "
                    f"{error}\ncompares it made:\n{handle.read()}")
            counts[name] = None
            continue
        errors_t = [row[2] for row in rows]
        # The model starts from the transistors' first compare, unless that compare is not
        # the start's error (an edge lost on the way), when it takes the intended start.
        start = -errors_t[0] / tref_ps
        if not 0.5 < start / residual < 2.0:
            log(f"pull-in {name}: the first compare on transistors ({errors_t[0]:.0f} ps) is not the "
                f"start's error, so the model starts {residual * 100:+.2f}% off")
            start = residual
        text_m = run_model(binary, folder, f"model_pull_{name}",
                           [f"+lock_band={band}", f"+lock_trim={trim}", f"+ratio={RATIO}",
                            f"+scale={model_scale(params, band, params['VCEN_V'], start):.7f}",
                            f"+pull_cycles={len(rows)}"])
        model_rows = parse_model(text_m, "pull", len(rows))
        errors_m = [row[1] for row in model_rows]
        win = (params["WIN_LOW_PS"], params["WIN_HIGH_PS"])
        n_t, n_m = pull_cycles(errors_t, *win), pull_cycles(errors_m, *win)
        cells = [[str(k + 1), f"{errors_t[k]:.1f}", f"{rows[k][3]:.4f}", f"{errors_m[k]:.1f}",
                  f"{model_rows[k][2]:.4f}"] for k in range(len(rows))]
        log(f"pull-in {name}, start {residual * 100:+.2f}% (REF period {tref_ps:.1f} ps), {wall:.0f} s, "
            f"{cpu:.0f} s of CPU; logic state at the end {read_figure(text, 'logic_state'):.0f}; first "
            f"compare inside WIN: transistors {n_t if n_t else 'none in ' + str(len(rows))}, model "
            f"{n_m if n_m else 'none in ' + str(len(rows))}\n"
            + table(["compare", "transistors (ps)", "VCTRL at the compare (V)", "model (ps)",
                     "VCTRL after it (V)"], cells))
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
        with open(os.path.join(ROOT, "bench", "loop", "preset.inc")) as handle:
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
        figures = step_run(params, folder, binary, log, band, trim, icp, vctrl)
        if pull:
            # The ring's release after each restart slews about 0.12 V/ps at ff, and
            # on 3 ps steps the ff fast start stopped there on "Timestep too small".
            # The other corners keep 3 ps, which CI's ss pull-in runs on.
            step_ps = 2 if corner == "ff" else 3
            counts = pull_run(params, folder, binary, log, band, trim, offset, step_ps)
            worst = pull_in_figure(counts)
            if worst is not None:
                figures["pull_in_cycles"] = worst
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
