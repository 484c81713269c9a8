#!/usr/bin/env python3
"""Lock transient of a loop run: VCTRL against time and the phase error of each reference cycle."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(run_folder, output, label):
    folder = Path(run_folder)
    cycles = [line.split() for line in (folder / "cycles.txt").read_text().splitlines()[1:] if line.strip()]
    wave = [line.split() for line in (folder / "lock_wave.txt").read_text().splitlines() if line.strip()]
    if not cycles or not wave:
        sys.exit(f"{folder}: no cycles or no waveform")
    time_ns = [float(row[0]) * 1e9 for row in wave]
    vctrl = [float(row[1]) for row in wave]
    cycle_ns = [float(row[1]) * 1e9 for row in cycles]
    error_ps = [float(row[2]) for row in cycles]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True)
    top.plot(time_ns, vctrl, linewidth=0.8)
    top.set_ylabel("VCTRL (V)")
    top.grid(alpha=0.3)
    bottom.plot(cycle_ns, error_ps, "o-", markersize=3, linewidth=0.8)
    bottom.axhline(0, color="grey", linewidth=0.5)
    bottom.set_ylabel("FBG - REFG (ps)")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.suptitle(f"Jurtick lock at N = 16, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: plot_lock.py RUN_FOLDER OUTPUT.png LABEL")
    main(*sys.argv[1:])
