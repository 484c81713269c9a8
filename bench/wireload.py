#!/usr/bin/env python3
"""Every local net carries exactly one wire-load capacitor to VSS, checked on each top cell flattened."""
import re
import sys

SUPPLIES = {"vdd", "vss", "0", "gnd"}


def subcircuits(text):
    """{name: (ports, [element words])} of each .subckt in a SPICE text."""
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


def flat_loads(circuits, top):
    """{net: number of wire loads} over the top cell flattened, nets named by instance path."""
    if top not in circuits:
        raise ValueError(f"no .subckt {top}")
    loads = {}

    def walk(name, mapping, path, depth):
        if depth > 20:
            raise ValueError(f"{name} holds itself")
        for words in circuits[name][1]:
            named = [mapping.get(node, path + node) for node in nodes_of(words)]
            for net in named:
                if net.rsplit(".", 1)[-1].lower() not in SUPPLIES:
                    loads.setdefault(net, 0)
            kind = words[0][0].lower()
            if kind == "c" and words[3:4] == ["{wire_cap}"]:
                if named[1].rsplit(".", 1)[-1].lower() != "vss":
                    raise ValueError(f"the wire load {words[0]} in {name} does not go to VSS")
                loads[named[0]] += 1
            elif kind == "x":
                child = words[-1]
                if child not in circuits:
                    raise ValueError(f"{name} uses {child}, which no file given defines")
                ports = circuits[child][0]
                if len(ports) != len(named):
                    raise ValueError(f"{words[0]} in {name} has {len(named)} nodes for the {len(ports)} ports of {child}")
                walk(child, dict(zip(ports, named)), f"{path}{words[0]}.", depth + 1)

    walk(top, {port: port for port in circuits[top][0]}, "", 0)
    return loads


def problems(circuits, top):
    """The nets of the flattened top cell without exactly one wire load. Its own ports may be left to what
    drives them from outside, but never carry two."""
    ports = set(circuits[top][0])
    return [f"no wire load on {net}" if count == 0 else f"{count} wire loads on {net}"
            for net, count in sorted(flat_loads(circuits, top).items()) if count > 1 or count == 0 and net not in ports]


def tops(circuits):
    """Cells that no other cell instantiates: the blocks, and the whole loop where its parent is given."""
    used = {words[-1] for _, elements in circuits.values() for words in elements if words[0][0].lower() == "x"}
    return [name for name in circuits if name not in used]


def main(paths):
    if not paths:
        print("usage: wireload.py FILE.sp ...", file=sys.stderr)
        return 2
    circuits = {}
    try:
        for path in paths:
            with open(path) as handle:
                circuits.update(subcircuits(handle.read()))
        found = [(top, problem) for top in tops(circuits) for problem in problems(circuits, top)]
    except (OSError, ValueError) as error:
        print(f"wireload: {error}", file=sys.stderr)
        return 2
    for top, problem in found:
        print(f"{top}: {problem}")
    print(f"wire loads: {len(circuits)} cells in {len(paths)} files, {len(found)} nets without exactly one load")
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
