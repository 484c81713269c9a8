#!/usr/bin/env python3
"""Band frequencies against code at both ends of the control range."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from bands import BandError, read_bands  # noqa: E402


def main(argv):
    if len(argv) != 4:
        print("usage: plot_bands.py BANDS_TXT RUN_NAME OUT_PNG", file=sys.stderr)
        return 2
    path, run_name, out = argv[1:]
    try:
        v_low, v_high, bands = read_bands(path, 64)
    except BandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    codes = sorted(bands)
    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for code in codes:
        axes.plot([code, code], bands[code], color="0.75", linewidth=2.5)
    axes.plot(codes, [bands[c][1] for c in codes], "^", markersize=3, label=f"VCTRL = {v_high:.3g} V")
    axes.plot(codes, [bands[c][0] for c in codes], "v", markersize=3, label=f"VCTRL = {v_low:.2g} V")
    axes.axhspan(3.0, 5.0, color="tab:green", alpha=0.08, linewidth=0)
    axes.set_xlabel("band code")
    axes.set_ylabel("ring frequency (GHz)")
    axes.set_xlim(-1, 64)
    axes.set_title(f"Delay-line bands, {run_name}", fontsize=9)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
