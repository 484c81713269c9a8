#!/usr/bin/env python3
"""Settling run of the loop: the behavioural delay line and divider fitted at the corner, the logic from SETTLE."""

import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
BENCH = os.path.dirname(HERE)
ROOT = os.path.dirname(BENCH)
sys.path.insert(0, os.path.join(BENCH, "model"))

import blocks  # noqa: E402

TREF_PS = 4000.0
RATIO = 16
# fit levels about the lock point: the settling run starts from VCEN, some tens of
# millivolts off, and the period is taken as linear between levels and beyond them
FIT_OFFSETS_V = (-0.06, -0.02, 0.02, 0.06)
FIT_INJECT_LEVEL = 2
# The levels run 1.5 times the lengths of a one-period guess from the first run.
# At that guess the slowest level had too few settled edges at tt and ff, and the
# fit always ran a second time.
FIT_STRETCH = 1.5
BAD_LINE = re.compile(r"^\s*(error|fatal)\b|timestep too small|aborted|failed|in the past", re.I)
# An output that d_cosim learns of too late for its delay is put 1 ps after the
# SPICE step's end, and the log gives the delay that it would have needed (zero or
# less). The edge then lands 1 ps minus that delay late, whatever the model's delay.
# More than 1 ps from the first compare on spoils the settling run.
MOVED_EDGE = re.compile(r"impossible delay \((\S*)\) at (\S*?)/")
MOVED_EDGE_PLACED_S = 1e-12
MOVED_EDGE_LIMIT_S = 1e-12
MOVED_EDGE_FROM_S = 11e-9
FIGURE = re.compile(r"(?m)^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

SETTLE_FIGURES = ("lock_error_ps", "start_error_ps", "sign_steps", "wrong_sign_steps",
                  "logic_state", "logic_locked", "logic_lol", "logic_lor")


class LoopError(Exception):
    pass


def leaf_cells(netlist):
    with open(netlist) as handle:
        return {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", handle.read())}


def inline(path, cells, seen=()):
    """The file's lines with its includes read in and $ROOT set. A file of spice/ whose
    first subcircuit is a cell of the netlist is left out, so the corner's cells stand."""
    with open(path) as handle:
        text = handle.read().replace("$ROOT", ROOT)
    first = re.search(r"(?im)^\.subckt\s+(\S+)", text)
    if seen and os.path.dirname(path) == os.path.join(ROOT, "spice") and first and first[1].lower() in cells:
        return []
    lines = []
    for line in text.splitlines():
        match = re.match(r'(?i)^\.include\s+"?([^"\s]+)"?', line)
        if match:
            target = os.path.normpath(os.path.join(os.path.dirname(path), match[1]))
            if target not in seen:
                lines += inline(target, cells, (*seen, path))
        elif line.strip().lower() != ".end" or not seen:
            lines.append(line)
    return lines


def compose(deck, folder):
    """The deck with the corner's header and cells ahead of it, as run.sp in folder."""
    os.makedirs(folder, exist_ok=True)
    netlist = os.environ["SIGNOFF_NETLIST"]
    body = inline(deck, leaf_cells(netlist))
    lines = [body[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}", *body[1:]]
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return path


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run(deck, folder):
    """Runs the deck in folder, one thread. Returns its figures."""
    path = compose(deck, folder)
    with open(os.path.join(folder, "run.log"), "w") as log:
        code = subprocess.call(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    with open(os.path.join(folder, "run.log")) as log:
        return read_log(log.read(), code, os.path.basename(folder))


def read_log(text, code, run_name):
    """Figures of a run's log, or LoopError for a failed run or a moved edge."""
    bad = [line for line in text.splitlines() if BAD_LINE.search(line)]
    if code != 0 or bad:
        raise LoopError(f"{run_name} run: ngspice failed (exit {code}): {bad[:3]}")
    moved = []
    for line in text.splitlines():
        if "impossible delay" not in line:
            continue
        match = MOVED_EDGE.search(line)
        try:
            delay, when = float(match[1]), float(match[2])
        except (TypeError, ValueError):
            raise LoopError(f"{run_name} run: unread d_cosim line: {line.strip()}") from None
        if delay > 0:
            raise LoopError(f"{run_name} run: unread d_cosim line: {line.strip()}")
        if when > MOVED_EDGE_FROM_S:
            moved.append((MOVED_EDGE_PLACED_S - delay, when))
    if moved:
        worst = max(moved)
        print(f"{run_name} run: d_cosim moved {len(moved)} edges, the most by "
              f"{worst[0] * 1e12:.2f} ps at {worst[1] * 1e9:.2f} ns")
        if worst[0] > MOVED_EDGE_LIMIT_S:
            raise LoopError(f"{run_name} run: an edge moved by {worst[0] * 1e12:.2f} ps")
    return {name: float(value) for name, value in FIGURE.findall(text)}


def preset(folder):
    """Band and lock point of the whole-loop decks at this corner, from preset.inc."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "preset.sp")
    with open(path, "w") as handle:
        handle.write("\n".join([
            "preset values of the loop decks",
            f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.path.join(HERE, 'preset.inc')}",
            "V1 A 0 1", "R1 A 0 1k",
            ".meas tran band_code param='band'",
            ".meas tran vctrl_lock_v param='vctrl_lock'",
            ".control", "tran 1p 2p", ".endc",
            ".end"]) + "\n")
    text = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True).stdout
    values = {name.lower(): float(value) for name, value in
              re.findall(r"(?m)^(band_code|vctrl_lock_v)\s+=\s+(\S+)", text)}
    if set(values) != {"band_code", "vctrl_lock_v"}:
        raise LoopError(f"preset values not read: {text[-500:]}")
    return int(round(values["band_code"])), values["vctrl_lock_v"]


def ring_fit(folder, band, vctrl_lock, vdd):
    """Periods of the loop's band at four control levels and the injection window, on
    the transistor delay line (the model bench's ring deck), as the behavioural delay
    line reads them."""
    levels = [vctrl_lock + offset for offset in FIT_OFFSETS_V]
    target = TREF_PS / RATIO
    run = blocks.measure_band(folder, band, levels, [target] * (len(levels) + 1), vdd,
                              inject_level=FIT_INJECT_LEVEL, with_carry=False, stretch=FIT_STRETCH)
    window = run["window"]
    return {"levels_v": levels, "periods_ps": run["periods_ps"], "sel_early_ps": window["sel_early_ps"],
            "backup_ps": window["backup_ps"], "ref_leg_ps": window["ref_leg_ps"]}


def write_fit(folder, fit):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "ring_fit.txt"), "w") as handle:
        handle.write("levels_v " + " ".join(f"{level:.5f}" for level in fit["levels_v"]) + "\n")
        handle.write("periods_ps " + " ".join(f"{period:.3f}" for period in fit["periods_ps"]) + "\n")
        for name in ("sel_early_ps", "backup_ps", "ref_leg_ps"):
            handle.write(f"{name} {fit[name]:.3f}\n")


def cycle_table(folder):
    with open(os.path.join(folder, "cycles.txt")) as handle:
        return [line.split() for line in handle.read().splitlines()[1:] if line.strip()]


def report(name, folder, figures, wanted):
    missing = [figure for figure in wanted if figure not in figures]
    if missing:
        raise LoopError(f"{name}: no {', '.join(missing)} (see {folder}/run.log)")
    print(f"{name} cycle table (error ps, VCTRL V):")
    for row in cycle_table(folder):
        print(f"  {int(row[0]):3d} {float(row[2]):8.2f} {float(row[3]):.5f}")
    for figure in wanted:
        print(f"{figure} = {figures[figure]:g}")


def main():
    out = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "settle", "run"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    cpu = [child_cpu()]

    band, vctrl_lock = preset(os.path.join(out, "preset"))
    fit = ring_fit(os.path.join(out, "fit"), band, vctrl_lock, vdd)
    cpu.append(child_cpu())
    print(f"ring fit of band {band}: periods " + ", ".join(
        f"{period:.1f} ps at {level:.4f} V" for level, period in zip(fit["levels_v"], fit["periods_ps"]))
        + f"; window opens {fit['sel_early_ps']:.1f} ps ahead, backup {fit['backup_ps']:.1f} ps,"
        f" REF leg {fit['ref_leg_ps']:.1f} ps")

    settle = os.path.join(out, "settle")
    write_fit(settle, fit)
    figures = run(os.path.join(HERE, "settle.sp"), settle)
    cpu.append(child_cpu())
    report("settling run", settle, figures, SETTLE_FIGURES)
    print(f"vctrl_v = {float(cycle_table(settle)[-1][3]):.5f}")
    print(f"CPU: preset and ring fit {cpu[1] - cpu[0]:.0f} s, settling run {cpu[2] - cpu[1]:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (LoopError, blocks.BlockError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
