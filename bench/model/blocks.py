"""Block runs of the model bench: ring bands, injection window, pump and PFD.

Every run is a short ngspice deck of bench/model/ with the corner's header
and cells ahead of it, in a folder of its own under the run folder. Each
function returns what it measured or raises BlockError.
"""

import os
import re
import subprocess

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
TREF_PS = 4000.0
RATIOS = (12, 16, 20)
RELEASE_PS = 400.0        # REF edge that releases the ring in the ring deck
RAMP_PS = 200.0           # the ring deck's supply ramp, whose glitches no edge search may take
PUMP_CODES = [(0, 32), (2, 32), (3, 32), (1, 63)]   # (ICP, TRIM) beside the table's 01 and 32
PUMP_PINS = "VDD 0 0 0 0 0 0 VDD"                    # TRIM5 to TRIM0, ICP1, ICP0 of pump.sp
PUMP_LINE = f"XP UP UPB DN DNB VP IREP IBN IBP {PUMP_PINS} VDD VDD 0 pump"
FALL_PS = 250.0           # the pump run's clocks fall this long after the later edge
LEG_PS = 500.0            # second REF edge after the release, once the release's pulse has left the REF leg
# REF offsets of the carry run (ps, positive with REF early, so the ring is
# late), after three edges that bring the ring onto REF. The ring's steady
# error moves them, by up to about 30 ps at ss, so they reach 44 ps.
CARRY_TARGETS_PS = (4, -4, 12, -12, 20, -20, 28, -28, 36, -36, 44, -44)
CARRY_ACQUIRE = 3
CARRY_CYCLES = 2          # ring periods from one carry edge to the next
CARRY_WAKE_PS = 150.0     # a REF pulse this long before START holds the ring again
CARRY_HOLD_PS = 300.0     # START held again before the carry run
CARRY_RELEASE_PS = 150.0  # from START's fall to the REF edge that releases the ring
RING_NODESET = (".nodeset v(xd.p1)={vdd} v(xd.n1)=0 v(xd.p2)=0 v(xd.n2)={vdd} v(xd.p3)={vdd} "
                "v(xd.n3)=0 v(xd.p4)=0 v(xd.n4)={vdd} v(xd.xm.lb)=0 v(xd.xm.l)={vdd} "
                "v(xd.xm.arm)=0 v(xd.xm.run)=0 v(xd.xm.runb)={vdd}")
RING_GMIN_STEPPING = [[".options gminfactor=10", RING_NODESET], [".options gminfactor=10"],
                      [".options gminfactor=100 gminsteps=20"]]


class BlockError(Exception):
    pass


# decks

def run_deck(folder, name, body, params, tail=(), options=(), sources=(), swaps=()):
    """Write and run one deck; return the run folder. Fails on any error line.

    swaps: (line, replacement) pairs, each line found exactly once in the body.
    """
    path = os.path.join(folder, name)
    os.makedirs(path, exist_ok=True)
    for stale in os.listdir(path):
        if stale.endswith(".txt"):
            os.remove(os.path.join(path, stale))
    with open(os.path.join(HERE, body)) as handle:
        title, rest = handle.read().split("\n", 1)
    for line, replacement in swaps:
        if rest.count(line + "\n") != 1:
            raise BlockError(f"{body}: line {line!r} not found once")
        rest = rest.replace(line + "\n", replacement + "\n")
    lines = [f"{title} ({name})",
             f".include {os.environ['SIGNOFF_HEADER']}",
             f".include {os.environ['SIGNOFF_NETLIST']}"]
    if body == "ring.sp":
        lines.append(f".include {os.path.join(ROOT, 'spice', 'dline.sp')}")
    lines += [f".param {key}={value}" for key, value in params.items()]
    lines += list(options)
    lines += list(sources)
    lines.append(rest)
    lines += list(tail)
    with open(os.path.join(path, "deck.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    with open(os.path.join(path, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", "deck.sp"], cwd=path, stdout=log,
                               stderr=subprocess.STDOUT)
    with open(os.path.join(path, "run.log")) as log:
        text = log.read()
    bad = [line for line in text.splitlines()
           if re.search(r"^\s*(error|fatal)\b|timestep too small|aborted", line, re.I)]
    if code != 0 or bad:
        raise BlockError(f"{name}: ngspice failed (exit {code}): {bad[:3]}")
    return path


def read_columns(path, names):
    """wrdata output: a time column before every vector. Returns time and the vectors."""
    if not os.path.exists(path):
        raise BlockError(f"{path} was not written in this run")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(names) or data.shape[0] < 10:
        raise BlockError(f"{path}: expected {len(names)} vectors, got {data.shape}")
    return data[:, 0], {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
    """Interpolated times at which wave crosses level, one direction."""
    if rising:
        index = np.where((wave[:-1] < level) & (wave[1:] >= level))[0]
    else:
        index = np.where((wave[:-1] >= level) & (wave[1:] < level))[0]
    slope = wave[index + 1] - wave[index]
    return time[index] + (level - wave[index]) / slope * (time[index + 1] - time[index])


def settled_period(edges, start, stop, first=False):
    """Last whole period between start and stop, once the ring has settled.

    The period must begin at least 0.8 of itself after start (a whole one
    after the ring's release), so the period that straddles a control step
    is never taken. Returns None when the window is too short.
    """
    inside = edges[(edges > start) & (edges <= stop)]
    if len(inside) < 2:
        return None
    period = inside[-1] - inside[-2]
    if inside[-2] - start < (1.0 if first else 0.8) * period:
        return None
    return period, inside[-2], inside[-1]


# ring

def bank_loads(netlist):
    """Capacitance of each band bit (B0 to B5) on one side of the bank, from the cells."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+bank\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise BlockError("no bank cell in the netlist")
    body = found.group(1)
    loads = [0.0] * 6
    scale = float(os.environ.get("SIGNOFF_CAP_SCALE", "nan"))
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].upper().startswith("C"):
            continue
        switch = re.search(r"^XP(\d)$", fields[2], re.I)
        if fields[1].upper() != "P" or not switch:
            continue
        loads[int(switch.group(1))] += spice_value(fields[3], scale)
    if min(loads) <= 0:
        raise BlockError(f"bank loads not all found: {loads}")
    return loads


def loop_capacitor(netlist):
    """C_f, the lpf cell's capacitor from VCTRL to VSS."""
    with open(netlist) as handle:
        text = handle.read()
    found = re.search(r"^\.subckt\s+lpf\s+(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise BlockError("no lpf cell in the netlist")
    scale = float(os.environ.get("SIGNOFF_CAP_SCALE", "nan"))
    total = 0.0
    for line in found.group(1).splitlines():
        fields = line.split()
        if (len(fields) >= 4 and fields[0].upper().startswith("C")
                and {fields[1].upper(), fields[2].upper()} == {"VCTRL", "VSS"}):
            total += spice_value(fields[3], scale)
    if total <= 0:
        raise BlockError("no capacitor from VCTRL to VSS in the lpf cell")
    return total


def spice_value(text, cap_scale):
    """A capacitor value as the cells write it: a number or {number*cap_scale}."""
    suffix = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18}
    found = re.fullmatch(r"\{?\s*([0-9.eE+-]+)([fpnua]?)\s*(\*\s*cap_scale)?\s*\}?", text.strip())
    if not found:
        raise BlockError(f"capacitor value {text!r} not understood")
    value = float(found.group(1)) * suffix.get(found.group(2), 1.0)
    if found.group(3):
        if cap_scale != cap_scale:
            raise BlockError("SIGNOFF_CAP_SCALE is not set")
        value *= cap_scale
    return value


PHASES = ["q1p", "q1n", "q2p", "q2n", "q3p", "q3n", "q4p", "q4n"]


def carry_edges(start, period):
    """REF rising edges of the carry run: the edge that releases the ring and
    two more CARRY_CYCLES periods apart, then one a target, each CARRY_CYCLES
    periods after the last less its target, and one more that reads where
    the last one left the ring."""
    step = CARRY_CYCLES * period
    edges = [start + k * step for k in range(CARRY_ACQUIRE)]
    for target in CARRY_TARGETS_PS:
        edges.append(edges[-1] + step - target)
    edges.append(edges[-1] + step)
    return edges


def ref_source(release, leg, carry, period, wake=None):
    """Vref, REF's drive before its inverter: low pulses on REFV are REF's high ones.

    The mux's REF activity timer lets the ring run whatever START says once
    REF has been quiet for about 3 ns, so a 100 ps pulse at wake, after the
    injection level, comes just before START holds the ring for the carry
    run. REF falls again 0.9 of a ring period after each carry edge, well
    before the next window opens.
    """
    points = [(0.0, "{vdd}"), (release, "{vdd}"), (release + 5, "0"), (release + 155, "0"),
              (release + 160, "{vdd}"), (leg, "{vdd}"), (leg + 5, "0"), (leg + 105, "0"),
              (leg + 110, "{vdd}")]
    if carry:
        points += [(wake, "{vdd}"), (wake + 5, "0"), (wake + 100, "0"), (wake + 105, "{vdd}")]
    for edge in carry:
        points += [(edge, "{vdd}"), (edge + 5, "0"), (edge + 0.9 * period, "0"),
                   (edge + 0.9 * period + 5, "{vdd}")]
    text = " ".join(f"{time:.1f}p {level}" for time, level in points)
    return f"Vref REFV 0 pwl({text})"


def count_source(hold, carry, period):
    """Vtc, the retime flop's count: high with the supply until the carry run,
    low while START holds the ring, then high from 0.75 of a period before
    each carry edge after the releasing one to 0.25 after it, so the flop's
    clock edge just ahead of the due edge takes it and the ones a period
    either side don't."""
    points = [(0.0, "0"), (RAMP_PS, "{vdd}")]
    if carry:
        points += [(hold, "{vdd}"), (hold + 10, "0")]
        for edge in carry[1:]:
            points += [(edge - 0.75 * period, "0"), (edge - 0.75 * period + 10, "{vdd}"),
                       (edge + 0.25 * period, "{vdd}"), (edge + 0.25 * period + 10, "0")]
    text = " ".join(f"{time:.1f}p {level}" for time, level in points)
    return f"Vtc TCS 0 pwl({text})"


def ring_run(folder, band, levels, lengths, inject, leg_at, carry_period=None):
    """One band at up to four control levels, then optionally the injection
    run and the carry run.

    lengths: time at each level (and at the injection level), ps; leg_at: the
    second REF edge, in the first level, ps; carry_period: REF's period in
    the carry run. Returns the time (ps), the waves, the level boundaries and
    the carry run's REF edges.
    """
    names = PHASES + ["fbg", "refg", "ref", "seli", "gp", "gn"]
    bounds = list(np.cumsum(lengths))
    count = len(levels)
    times = bounds[:count] + [bounds[count - 1] + 20.0 * k for k in range(1, 5 - count)]
    padded = list(levels) + [levels[-1]] * (4 - count)
    carry = []
    stop = bounds[-1]
    hold, free = stop + 1000.0, stop + 1100.0
    if inject is not None and carry_period:
        hold = bounds[-1] + CARRY_WAKE_PS
        free = hold + CARRY_HOLD_PS
        carry = carry_edges(free + CARRY_RELEASE_PS, carry_period)
        stop = carry[-1] + 0.6 * carry_period
    params = {"band": band, "inject": 1 if inject is not None else 0,
              "tramp": f"{RAMP_PS:.0f}p",
              "vinj": f"{inject if inject is not None else levels[-1]:.4f}",
              "tinj": f"{bounds[count - 1]:.1f}p", "tstop": f"{stop:.1f}p",
              "thold": f"{hold:.1f}p", "tfree": f"{free:.1f}p"}
    for k in range(4):
        params[f"v{k + 1}"] = f"{padded[k]:.4f}"
        params[f"t{k + 1}"] = f"{times[k]:.1f}p"
    sources = [ref_source(RELEASE_PS, leg_at, carry, carry_period or 0.0, bounds[-1]),
               count_source(hold, carry, carry_period or 0.0)]
    # The ring's operating point at ff found its way with one gmin stepping
    # and not the other, from band to band, so a failed one is tried again.
    for tries, stepping in enumerate(RING_GMIN_STEPPING, 1):
        try:
            path = run_deck(folder, f"ring_b{band}", "ring.sp", params, options=stepping,
                            sources=sources)
            break
        except BlockError as error:
            if "operating point" not in str(error) or tries == len(RING_GMIN_STEPPING):
                raise
    time, waves = read_columns(os.path.join(path, "ring.txt"), names)
    return time * 1e12, waves, [0.0] + bounds, carry


def level_period(rises, start, stop, settle):
    """Mean of the whole periods of every phase that begin settle or more after start.

    Returns None when no phase has one, or when they spread by more than
    0.3%, which means the ring had not settled.
    """
    periods = []
    for edges in rises:
        inside = edges[(edges >= start + settle) & (edges <= stop)]
        if len(inside) >= 2:
            periods.append(inside[-1] - inside[-2])
    if not periods or (max(periods) - min(periods)) > 0.003 * min(periods):
        return None
    return float(np.mean(periods))


def measure_band(folder, band, levels, guesses, vdd, inject_level=None, carry_period=None,
                 with_carry=True, stretch=1.0):
    """Periods of one band at its levels, rerun longer if a level was too short.

    guesses: expected period at each level and, last, at the injection level;
    carry_period: REF's period in the carry run, the guess at the injection
    level's control voltage unless given; with_carry: run the carry run after
    the injection run; stretch: the first run's lengths over the guessed ones.
    """
    lengths = [2.7 * guess for guess in guesses]
    lengths[0] += RELEASE_PS + LEG_PS + 150.0
    lengths = [stretch * length for length in lengths]
    count = len(levels)
    inject = levels[inject_level] if inject_level is not None else None
    runs = count + (inject is not None)
    carry_ref_ps = ((carry_period or guesses[inject_level])
                    if inject is not None and with_carry else None)
    for attempt in range(3):
        time, waves, bounds, carry = ring_run(folder, band, levels, lengths[:runs], inject,
                                              RELEASE_PS + LEG_PS, carry_ref_ps)
        half = vdd / 2
        rises = [crossings(time, waves[name], half) for name in PHASES]
        periods = []
        for k in range(runs):
            start = RELEASE_PS + LEG_PS + 140.0 if k == 0 else bounds[k]
            period = level_period(rises, start, bounds[k + 1], 1.4 * guesses[k])
            if period is None:
                break
            periods.append(period)
        if len(periods) == runs:
            break
        lengths = [1.5 * length for length in lengths]
    else:
        raise BlockError(f"band {band}: no settled period at every level")
    result = {"band": band, "levels": list(levels), "periods_ps": periods[:count]}
    if inject is not None:
        result["window"] = injection_window(time, waves, half, bounds, inject_level, count, periods)
    if carry_ref_ps is not None:
        # a carry run that loses an edge leaves its band out of the fit, which says so
        try:
            result["carry"] = carry_samples(time, waves, half, carry, periods[inject_level])
        except BlockError as error:
            result["carry_failed"] = str(error)
    return result


def carry_samples(time, waves, half, carry, period):
    """Where each injected edge lands against its REF edge, and the error it met.

    Each carry edge meets the ring's due edge with the error that the PFD
    would read, e = FBG - (REF + leg), positive when the ring is late. The
    leg delay (REF to REFG) is taken in the carry run itself, on the edges
    that bring the ring onto REF, because the REF leg replica is starved
    like the ring and its delay follows the control voltage: at ff it took
    56 ps at 0.15 V, where the window run measures it, and 48 ps at the
    carry run's level. The ring then runs CARRY_CYCLES free periods from the
    edge that stage 1 passed, so the next error tells where that edge
    landed against REF: F = e_next + (REF_next - REF) - CARRY_CYCLES T. Full
    injection gives F = 0, and F = e when the ring keeps its own edge. The
    targets grow through the run, and an edge beyond the window leaves the
    ring out of step with the count, so the samples end at the first REF
    edge with no FBG edge within half a period. Returns (e, F) in ps for
    every carry edge before that, after the first two, which bring the ring
    onto REF.
    """
    if len(carry) < CARRY_ACQUIRE + 1:
        raise BlockError("no carry run")
    rises = crossings(time, waves["ref"], half)
    ref = []
    for edge in carry:
        after = rises[(rises > edge) & (rises < edge + 0.8 * period)]
        if len(after) != 1:
            raise BlockError(f"carry run: {len(after)} REF edges after the drive's edge at {edge:.0f} ps")
        ref.append(after[0])
    if len(rises[rises > carry[0]]) != len(carry):
        raise BlockError(f"carry run: {len(rises[rises > carry[0]])} REF edges for "
                         f"{len(carry)} planned")

    # leg delay on the two acquiring edges; the releasing edge is left out,
    # as the replica's ring inputs are still held there
    replica = crossings(time, waves["refg"], half)
    legs = []
    for edge in ref[1:CARRY_ACQUIRE]:
        refg = replica[(replica > edge) & (replica < edge + 0.8 * period)]
        if len(refg) != 1:
            raise BlockError(f"carry run: {len(refg)} REFG edges after the REF edge at {edge:.0f} ps")
        legs.append(refg[0] - edge)
    leg = float(np.mean(legs))

    fbg = crossings(time, waves["fbg"], half)
    errors = []
    for edge in ref[CARRY_ACQUIRE - 1:]:
        near = fbg[np.abs(fbg - edge - leg) < 0.5 * period]
        if len(near) != 1:
            break
        errors.append(float(near[0] - edge - leg))
    if len(errors) < 4:
        raise BlockError(f"carry run: FBG follows only {len(errors)} REF edges from the third")
    ref = ref[CARRY_ACQUIRE - 1:]
    return [[errors[k], float(errors[k + 1] + (ref[k + 1] - ref[k]) - CARRY_CYCLES * period)]
            for k in range(len(errors) - 1)]


def injection_window(time, waves, half, bounds, inject_level, count, periods):
    """Injection window's opening before the ring's due edge, its closing after
    it, and the backup delay, from the injection level.

    With SEL and INJ high and REF low the window (SELI) opens every cycle and
    the backup edge replaces the ring's own. Times are taken at the REF input:
    the ring's due edge is FBG, the ring leg's replica, less the REF leg's
    delay (REF to REFG). The first stage decides between REF and the ring
    where the split REF meets SELI, so a REF edge is inside the window when
    it reaches the split's output inside it: SELI's edges are carried back
    to the REF input by the split's delay (REF to the replica's split). A
    window that opens after the due edge gives a negative early range.

    Both delays are taken on the second REF edge, with the ring running as it
    is in lock. On the releasing edge the REF leg replica's ring inputs are
    held, which made its delay about 30 ps longer at ss.
    """
    ref = crossings(time, waves["ref"], half)
    ref = ref[ref > RAMP_PS]
    if len(ref) < 2:
        raise BlockError("no REF edge with the ring running")
    edge = ref[1]
    refg = crossings(time, waves["refg"], half)
    refg = refg[refg > edge]
    if len(refg) < 1 or not refg[0] - edge < 200:
        raise BlockError("REF leg delay not measured")
    leg = refg[0] - edge
    period = periods[inject_level]
    backup = periods[count] - period

    split = []
    for name in ("gp", "gn"):
        moves = np.sort(np.concatenate([crossings(time, waves[name], half),
                                        crossings(time, waves[name], half, rising=False)]))
        moves = moves[(moves > edge) & (moves < edge + 200)]
        if len(moves) == 0:
            raise BlockError(f"REF split output {name} did not follow REF")
        split.append(moves[0] - edge)
    split = float(np.mean(split))

    fbg = crossings(time, waves["fbg"], half)
    edges = fbg[(fbg > bounds[count]) & (fbg <= bounds[count + 1])]
    if len(edges) < 2:
        raise BlockError("no FBG edge in the injection level")
    due = edges[-2] - leg
    seli_up = crossings(time, waves["seli"], half)
    seli_down = crossings(time, waves["seli"], half, rising=False)
    opened = seli_up[(seli_up > edges[-2] - period) & (seli_up < edges[-2])]
    if len(opened) != 1:
        raise BlockError("no window opening within a period before the ring's edge")
    closed = seli_down[(seli_down > opened[0]) & (seli_down < opened[0] + periods[count])]
    if len(closed) == 0:
        raise BlockError("no window closing within a period of its opening")
    return {"period_ps": period, "ref_leg_ps": leg, "ref_split_ps": split,
            "window_ps": float(closed[0] - opened[0]),
            "sel_early_ps": float(due - (opened[0] - split)), "backup_ps": backup,
            "sel_late_ps": float(closed[0] - split - due)}


def band_load(band, loads):
    return sum(loads[bit] for bit in range(6) if band >> bit & 1)


def anchor_period(anchors, loads, band):
    """Period of a band at the end bands' level, on a straight line in the bank's load."""
    (band_a, period_a), (band_b, period_b) = anchors
    load_a, load_b = band_load(band_a, loads), band_load(band_b, loads)
    return period_a + (period_b - period_a) * (band_load(band, loads) - load_a) / (load_b - load_a)


def predict_bands(anchors, loads, vdd):
    """Bands the search should pick at each ratio, from the two end bands at one level."""
    (band_a, period_a), (band_b, period_b) = anchors
    load_a, load_b = band_load(band_a, loads), band_load(band_b, loads)
    slope = (period_b - period_a) / (load_b - load_a)
    chosen = {}
    for ratio in RATIOS:
        target = TREF_PS / ratio
        fast = [band for band in range(64)
                if period_a + slope * (band_load(band, loads) - load_a) <= target]
        chosen[ratio] = max(fast) if fast else 0
    return chosen


# pump and PFD

def pump_dc(folder):
    path = run_deck(folder, "pumpdc", "pumpdc.sp", {})
    return read_pump_dc(os.path.join(path, "pumpdc.txt"))


def read_pump_dc(path):
    """VPRE, VCEN, VDD and the pump's DC currents at three control voltages, as the deck wrote them."""
    if not os.path.exists(path):
        raise BlockError(f"{path} was not written in this run")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[-1] != ["done"]:
        raise BlockError("pump DC run did not finish")
    table = {}
    for fields in lines[:-1]:
        try:
            if len(fields) == 2:
                table[fields[0]] = float(fields[1])
            elif len(fields) == 5:
                table[f"{fields[0]}{fields[1]}"] = [float(value) for value in fields[2:]]
            else:
                raise ValueError
        except ValueError:
            raise BlockError(f"pump DC line not understood: {fields}")
    needed = ["vpre", "vcen", "vdd", "trim01", "trim631"] + [f"{side}{code}" for side in ("up", "dn")
                                                     for code in range(4)]
    missing = [key for key in needed if key not in table]
    if missing:
        raise BlockError(f"pump DC figures missing: {missing}")
    return table


def edge_pwl(rises, falls, vdd, rise_ps=20.0):
    points = ["0 0"]
    for rise, fall in zip(rises, falls):
        points += [f"{rise:.1f}p 0", f"{rise + rise_ps:.1f}p {vdd}",
                   f"{fall:.1f}p {vdd}", f"{fall + rise_ps:.1f}p 0"]
    return " ".join(points)


def slot_edges(errors, slot_ps, first_ps, gap_ps=500.0):
    """REF edges of the pump run, one slot an error.

    REF edges are slot_ps apart, and further where a large error would
    leave less than gap_ps from the later edge of one compare to the
    earlier edge of the next. Returns the REF edges and the run's end.
    """
    ref = [first_ps + max(0.0, -errors[0])]
    for error, following in zip(errors[:-1], errors[1:]):
        ref.append(ref[-1] + max(slot_ps, gap_ps + max(0.0, error) + max(0.0, -following)))
    return ref, ref[-1] + max(slot_ps, gap_ps + max(0.0, errors[-1]))


def code_pins(icp, trim):
    """The pump's TRIM5 to TRIM0, ICP1 and ICP0 pins on the rails, as pump.sp names them."""
    return " ".join("VDD" if code >> bit & 1 else "0"
                    for code, bits in ((trim, range(5, -1, -1)), (icp, (1, 0))) for bit in bits)


def pump_run(folder, name, vstart, errors, vdd, icp=1, trim=32, slot_ps=900.0, first_ps=600.0):
    """Charge into VCTRL, LEAD and WIN for each error, one slot each, at ICP and TRIM codes."""
    ref, stop = slot_edges(errors, slot_ps, first_ps)
    ring = [edge + error for edge, error in zip(ref, errors)]
    # Both clocks fall together, well after the compare, so their falling
    # edges share the small time steps that each edge costs.
    falls = [max(edge, ring_edge) + FALL_PS for edge, ring_edge in zip(ref, ring)]
    tail = [f"Vr R0 0 pwl({edge_pwl(ref, falls, vdd)})",
            f"Vf F0 0 pwl({edge_pwl(ring, falls, vdd)})",
            f".tran 2p {stop:.0f}p 0 20p",
            ".control", "set num_threads=1", "run",
            "wrdata pump.txt v(vctrl) v(lead) v(win) i(vam) v(up) v(dn)",
            ".endc", ".end"]
    # Other codes tie the pins to other rails, so the deck and its operating
    # point are otherwise those of the table's run. Code sources in their
    # place stopped the operating point at ff.
    pins = code_pins(icp, trim)
    swaps = [] if pins == PUMP_PINS else [(PUMP_LINE, PUMP_LINE.replace(PUMP_PINS, pins))]
    # At ff the operating point of ICP 00 at mid-range failed its first
    # Newton pass and found its way with gmin stepping alone, the same point
    # within 0.002 fC of charge at ICP 01, so a failed one is tried that way.
    for options in ([], [".options noopiter"]):
        try:
            path = run_deck(folder, name, "pump.sp", {"vstart": f"{vstart:.4f}"}, tail, options,
                            swaps=swaps)
            break
        except BlockError as error:
            if "operating point" not in str(error) or options:
                raise
    time, waves = read_columns(os.path.join(path, "pump.txt"),
                               ["vctrl", "lead", "win", "iam", "up", "dn"])
    time = time * 1e12
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (waves["iam"][1:] + waves["iam"][:-1])
                                              * np.diff(time))]) * 1e3  # fC
    rows = []
    for k, error in enumerate(errors):
        begin = ref[k] + min(0.0, error) - 60.0
        end = ref[k + 1] + min(0.0, errors[k + 1]) - 60.0 if k + 1 < len(errors) else stop
        later = ref[k] + max(0.0, error)
        read = min(later + 900.0, end - 10.0)
        up = crossings(time, waves["up"], vdd / 2)
        dn = crossings(time, waves["dn"], vdd / 2)
        up_off = crossings(time, waves["up"], vdd / 2, rising=False)
        dn_off = crossings(time, waves["dn"], vdd / 2, rising=False)
        width_up = pulse_width(up, up_off, begin, end)
        width_dn = pulse_width(dn, dn_off, begin, end)
        rows.append({
            "error_ps": error,
            "charge_fc": float(np.interp(end, time, charge) - np.interp(begin, time, charge)),
            "vctrl_v": float(np.interp(begin, time, waves["vctrl"])),
            "dv_v": float(np.interp(end, time, waves["vctrl"]) - np.interp(begin, time, waves["vctrl"])),
            "lead": int(np.interp(read, time, waves["lead"]) > vdd / 2),
            "win": int(np.interp(read, time, waves["win"]) > vdd / 2),
            "up_ps": width_up, "dn_ps": width_dn})
    return rows


def pulse_width(ons, offs, begin, end):
    on = ons[(ons > begin) & (ons < end)]
    if len(on) != 1:
        raise BlockError(f"expected one pump pulse between {begin:.0f} and {end:.0f} ps, got {len(on)}")
    off = offs[offs > on[0]]
    if len(off) == 0 or off[0] > end:
        raise BlockError(f"pump pulse from {on[0]:.0f} ps never ends")
    return float(off[0] - on[0])


def ring_levels(vdd, vpre):
    """0.15 V, 60 mV either side of VPRE, and VDD - 0.15 V."""
    low = min(max(vpre - 0.06, 0.22), vdd - 0.34)
    return [0.15, low, low + 0.12, vdd - 0.15]


def measure_all(folder, log):
    """Every block run of one corner. Returns the dictionary that the fit reads."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    netlist = os.environ["SIGNOFF_NETLIST"]
    loads = bank_loads(netlist)
    result = {"corner": os.environ.get("SIGNOFF_CORNER", "?"), "vdd": vdd,
              "bank_loads_f": loads, "cf_netlist_ff": loop_capacitor(netlist) * 1e15}

    dc = pump_dc(folder)
    result["pump_dc"] = dc
    vpre = dc["vpre"]
    log(f"VPRE {vpre:.4f} V, VCEN {dc['vcen']:.4f} V")

    # end bands at one level, then the band each ratio should need, at four
    # levels that close in on VPRE and at the injection run
    levels = ring_levels(vdd, vpre)
    anchor = 2
    first = measure_band(folder, 0, [levels[anchor]], [200.0], vdd)
    last = measure_band(folder, 63, [levels[anchor]], [5.0 * first["periods_ps"][0]], vdd)
    log(f"band 0 {first['periods_ps'][0]:.1f} ps, band 63 {last['periods_ps'][0]:.1f} ps "
        f"at {levels[anchor]:.3f} V")
    ends = [(0, first["periods_ps"][0]), (63, last["periods_ps"][0])]
    chosen = predict_bands(ends, loads, vdd)
    log(f"bands expected at 12, 16, 20: {chosen[12]}, {chosen[16]}, {chosen[20]}")
    shape = [1.25, 1.05, 0.97, 0.93, 1.2]
    # The first band's level lengths are guessed, and at tt and ss its period
    # settled only on the second rerun, at 2.25 times, so every corner starts
    # that band there
    stretch = 2.25
    measured = {}
    for ratio in sorted(RATIOS, reverse=True):
        band = chosen[ratio]
        if band in measured:
            continue
        target = TREF_PS / ratio
        # REF's period in the carry run comes from the end bands, which ran at
        # the injection level, and is within about 2% of the band's own
        run = measure_band(folder, band, levels, [target * ratio_ for ratio_ in shape], vdd,
                           inject_level=anchor, carry_period=anchor_period(ends, loads, band),
                           stretch=stretch)
        stretch = 1.0
        measured[band] = run
        shape = [period / target for period in run["periods_ps"]]
        shape.append(shape[anchor] + run["window"]["backup_ps"] / target)
        log(f"band {band}: periods {[round(p, 1) for p in run['periods_ps']]} ps, window "
            + ", ".join(f"{key} {value:.1f}" for key, value in run["window"].items()))
        if "carry" in run:
            log(f"band {band}: injected edge against REF by error, ps: "
                + ", ".join(f"{error:+.1f}:{landed:.2f}" for error, landed in sorted(run["carry"])))
        else:
            log(f"band {band}: carry not measured: {run['carry_failed']}")
    result["ring"] = [first, last] + list(measured.values())
    result["ring_levels_v"] = levels

    # pump and PFD at three control voltages
    # The pull-in compares one and two cycles after each restart, so the
    # error there grows by the whole residual a cycle, which at an end code
    # is more than a band step. The charge is measured out to 1 ns, and the
    # bench stops if a model run takes the pump further.
    pump_levels = [0.15, 0.5 * vdd, vdd - 0.15]
    # The errors of 5 ps give the charge by sign close about the lock point.
    outer = [0, 5, -5, 10, -10, 50, -50, 200, -200, 1000, -1000]
    middle = [0, 5, -5, 10, -10, 25, -25, 35, -35, 50, -50, 200, -200, 1000, -1000]
    result["pump"] = []
    for k, level in enumerate(pump_levels):
        rows = pump_run(folder, f"pump_{k}", level, middle if k == 1 else outer, vdd)
        result["pump"].append({"vctrl_v": level, "rows": rows})
        log(f"pump at {level:.3f} V: " + ", ".join(f"{row['error_ps']:+d}:{row['charge_fc']:.3f}"
                                                  for row in rows))

    # The charge at zero error does not scale with ICP as the DC currents do
    # (at ss it ran -0.02, 0.06, 0.23 and 0.52 fC over codes 00 to 11), and the
    # trim moves it by less than the DN pulse's logic width says, so one
    # compare at zero error is run at each other code, at each level.
    result["pump_codes"] = []
    for k, level in enumerate(pump_levels):
        rows = []
        for icp, trim in PUMP_CODES:
            row = pump_run(folder, f"pump_{k}_icp{icp}_trim{trim}", level, [0], vdd, icp=icp, trim=trim)[0]
            rows.append({"icp": icp, "trim": trim, **row})
        result["pump_codes"].append({"vctrl_v": level, "rows": rows})
        log(f"pump at {level:.3f} V and zero error by ICP and TRIM: "
            + ", ".join(f"{row['icp']:02b}/{row['trim']}:{row['charge_fc']:.3f}" for row in rows))
    return result
