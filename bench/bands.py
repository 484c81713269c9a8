#!/usr/bin/env python3
"""Band coverage and band-step figures from the band table that the dline deck writes."""

import os
import sys

HEADER = ["code", "f_low_ghz", "f_high_ghz"]
WINDOW_GHZ = (3.0, 5.0)
TARGET_GHZ = 4.0


class BandError(Exception):
    pass


def read_bands(path, codes):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise BandError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        raise BandError(f"{path} is empty or has no header")

    if len(lines[0]) != 3 or lines[0][0] != "vctrl_v":
        raise BandError(f"{path}: first line is not 'vctrl_v LOW HIGH'")
    try:
        v_low, v_high = float(lines[0][1]), float(lines[0][2])
    except ValueError:
        raise BandError(f"{path}: control voltages are not numbers")
    if not v_high > v_low:
        raise BandError(f"{path}: control range {v_low} to {v_high} V is empty")
    if lines[1] != HEADER:
        raise BandError(f"{path}: second line is not '{' '.join(HEADER)}'")

    bands = {}
    for number, fields in enumerate(lines[2:], start=3):
        if len(fields) != 3:
            raise BandError(f"{path}, line {number}: expected 3 fields, got {len(fields)}")
        try:
            code = int(fields[0])
            f_low, f_high = float(fields[1]), float(fields[2])
        except ValueError:
            raise BandError(f"{path}, line {number}: not a code and two frequencies")
        if code in bands:
            raise BandError(f"{path}, line {number}: code {code} appears twice")
        if not (f_low > 0 and f_high > 0):
            raise BandError(f"{path}, line {number}: non-positive frequency")
        if not f_high > f_low:
            raise BandError(f"{path}, line {number}: code {code} is not faster at the top of the control range")
        bands[code] = (f_low, f_high)

    extra = sorted(code for code in bands if not 0 <= code < codes)
    if extra:
        raise BandError(f"{path}: codes outside 0 to {codes - 1}: {' '.join(str(code) for code in extra)}")
    missing = [code for code in (0, codes - 1) if code not in bands]
    if missing:
        raise BandError(f"{path}: codes missing: {' '.join(str(code) for code in missing)}")
    check_gaps(path, bands)
    return v_low, v_high, bands


def check_gaps(path, bands):
    """Codes left out must lie outside the window.

    The deck may skip codes away from 3 to 5 GHz. A gap is accepted only
    when the measured codes on both sides lie outside the window on the same
    side of it, so that a bank whose frequency falls with the code has no
    unmeasured band in the window.
    """
    measured = sorted(bands)
    for before, after in zip(measured, measured[1:]):
        if after == before + 1:
            continue
        first, second = bands[before], bands[after]
        above = first[0] > WINDOW_GHZ[1] and second[0] > WINDOW_GHZ[1]
        below = first[1] < WINDOW_GHZ[0] and second[1] < WINDOW_GHZ[0]
        if not (above or below):
            skipped = " ".join(str(code) for code in range(before + 1, after))
            raise BandError(f"{path}: codes missing: {skipped}")


def reaches_window(band):
    return band[1] >= WINDOW_GHZ[0] and band[0] <= WINDOW_GHZ[1]


def least_overlap_pct(bands):
    """Least overlap of adjacent codes in percent of the narrower span.

    A pair counts when either band reaches into the window, so that a gap
    straddling a window edge is not missed. Negative values are gaps.
    """
    least = None
    for code in sorted(bands)[:-1]:
        if code + 1 not in bands:
            continue
        first, second = bands[code], bands[code + 1]
        if not (reaches_window(first) or reaches_window(second)):
            continue
        overlap = min(first[1], second[1]) - max(first[0], second[0])
        narrower = min(first[1] - first[0], second[1] - second[0])
        pct = 100.0 * overlap / narrower
        if least is None or pct < least:
            least = pct
    return least


def step_ratio(bands):
    """Largest adjacent band step over the mean step, worse of the two VCTRL ends.

    The step from code c to c + 1 is the relative fall of the band frequency
    at one fixed control voltage, (f(c) - f(c + 1)) / f(c), taken at the
    bottom and at the top of the control range in turn. A step counts at
    that end when the interval between the two frequencies meets 3 to 5 GHz.
    Returns the ratio, the largest and mean steps in percent at that end, and
    the code c of the largest step.
    """
    worst = None
    for end, name in ((0, "bottom"), (1, "top")):
        steps = []
        for code in sorted(bands):
            if code + 1 not in bands:
                continue
            first, second = bands[code][end], bands[code + 1][end]
            if min(first, second) <= WINDOW_GHZ[1] and max(first, second) >= WINDOW_GHZ[0]:
                steps.append(((first - second) / first, code))
        if len(steps) < 2:
            raise BandError(f"fewer than two band steps in 3.0 to 5.0 GHz at the {name} of the control range")
        mean = sum(step for step, _ in steps) / len(steps)
        if not mean > 0:
            raise BandError(f"mean band step at the {name} of the control range is not positive")
        largest, code = max(steps)
        ratio = largest / mean
        if worst is None or ratio > worst[0]:
            worst = (ratio, 100.0 * largest, 100.0 * mean, code)
    return worst


def band_at_target(bands):
    """Code of the band holding the target nearest its mid-range."""
    best = None
    for code in sorted(bands):
        f_low, f_high = bands[code]
        if f_low <= TARGET_GHZ <= f_high:
            distance = abs(TARGET_GHZ - 0.5 * (f_low + f_high))
            if best is None or distance < best[0]:
                best = (distance, code)
    return None if best is None else best[1]


def main(argv):
    codes = 64
    args = list(argv[1:])
    if args[:1] == ["--codes"]:
        codes = int(args[1])
        args = args[2:]
    if args:
        path = args[0]
    else:
        path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "bands.txt")

    try:
        v_low, v_high, bands = read_bands(path, codes)
    except BandError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    fmin = min(f_low for f_low, _ in bands.values())
    fmax = max(f_high for _, f_high in bands.values())
    print(f"fmin_ghz = {fmin:.4f}")
    print(f"fmax_ghz = {fmax:.4f}")

    failed = False
    overlap = least_overlap_pct(bands)
    if overlap is None:
        print("error: no band reaches into 3.0 to 5.0 GHz", file=sys.stderr)
        failed = True
    else:
        print(f"overlap_pct = {overlap:.2f}")

    try:
        steps = step_ratio(bands)
    except BandError as error:
        print(f"error: {error}", file=sys.stderr)
        steps = None
        failed = True
    if steps is not None:
        ratio, largest, mean, worst_code = steps
        print(f"step_ratio = {ratio:.3f}")
        print(f"step_max_pct = {largest:.3f}")
        print(f"step_mean_pct = {mean:.3f}")
        print(f"step_max_code = {worst_code}")

    code = band_at_target(bands)
    if code is None:
        print("error: no band holds 4.0 GHz", file=sys.stderr)
        failed = True
    else:
        f_low, f_high = bands[code]
        krel = (f_high - f_low) / (0.5 * (f_high + f_low)) / (v_high - v_low)
        print(f"krel_per_v = {krel:.4f}")
        print(f"band4g = {code}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
