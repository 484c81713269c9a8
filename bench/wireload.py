#!/usr/bin/env python3
"""Every local net of a leaf block carries one wire-load capacitor to VSS."""
import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def subcircuits(text):
    """{name: (ports, [element lines])} of each .subckt in a SPICE file."""
    lines, found, current = [], {}, None
    for raw in text.splitlines():
        line = re.split(r"\s\$\s|\s;", raw)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current:
                raise ValueError(f"nested .subckt {words[1]} inside {current}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w], [])
        elif keyword == ".ends":
            if not current:
                raise ValueError(".ends without .subckt")
            current = None
        elif current and not keyword.startswith("."):
            found[current][1].append(words)
    if current:
        raise ValueError(f".subckt {current} has no .ends")
    return found


def nodes_of(words):
    """The nodes of one element line, by its kind."""
    kind = words[0][0].lower()
    if kind in "nm":
        return words[1:5]
    if kind in "rcvil":
        return words[1:3]
    if kind == "x":
        return [w for w in words[1:-1] if "=" not in w]
    raise ValueError(f"element {words[0]} of a kind this check does not read")


def missing(text):
    """[(subcircuit, net)] for every local net without exactly one {wire_cap} capacitor to VSS."""
    problems = []
    for name, (ports, elements) in subcircuits(text).items():
        if not any(words[0][0].lower() in "nm" for words in elements):
            continue
        local, loads = set(), {}
        for words in elements:
            local.update(n for n in nodes_of(words) if n.lower() not in SUPPLIES)
            if words[0][0].lower() == "c" and len(words) >= 4 and words[3].replace(" ", "") == "{wire_cap}":
                if words[2].lower() != "vss":
                    problems.append((name, f"{words[1]} (wire load not to VSS)"))
                loads[words[1]] = loads.get(words[1], 0) + 1
        for net in sorted(local - set(ports)):
            if loads.get(net, 0) != 1:
                problems.append((name, net if loads.get(net, 0) == 0 else f"{net} (loaded {loads[net]} times)"))
    return problems


def main(paths):
    if not paths:
        print("usage: wireload.py FILE.sp ...", file=sys.stderr)
        return 2
    bad = 0
    for path in paths:
        try:
            with open(path) as handle:
                problems = missing(handle.read())
        except (OSError, ValueError) as error:
            print(f"{path}: {error}", file=sys.stderr)
            return 2
        for block, net in problems:
            print(f"{path}: {block}: no wire load on {net}")
            bad += 1
    print(f"wire loads: {len(paths)} files, {bad} nets without their load")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
