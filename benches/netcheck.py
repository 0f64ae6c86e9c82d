"""Wire-load check of the hand-written netlists.

Flattens a top subcircuit from the block files and lists every net that carries no wire-load
capacitor, one whose value names the corner's cwire parameter. Supplies and the top's own
ports are exempt: the top's ports are loaded where they are driven. Usage:

    python3 benches/netcheck.py spice/zaptile.sp zaptile spice
"""

import re
import sys
from pathlib import Path

SUPPLIES = {"vdd", "vss", "0", "gnd"}


class NetlistError(ValueError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments removed, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [l.lower() for l in lines]


def parse(text):
    """Subcircuits of a text as {name: (ports, [element tokens])}."""
    subckts = {}
    current = None
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"subcircuit {tokens[1]} opens inside {current}")
            current = tokens[1]
            ports = [t for t in tokens[2:] if "=" not in t]
            subckts[current] = (ports, [])
        elif tokens[0] == ".ends":
            if current is None:
                raise NetlistError(".ends outside a subcircuit")
            current = None
        elif current is not None and not tokens[0].startswith("."):
            subckts[current][1].append(tokens)
    if current is not None:
        raise NetlistError(f"subcircuit {current} never ends")
    return subckts


def terminals(tokens, subckts):
    """Nets an element connects, and for an instance the subcircuit it names."""
    kind = tokens[0][0]
    plain = [t for t in tokens[1:] if "=" not in t and not t.startswith("{") and not t.endswith(":")]
    if kind == "x":
        name = plain[-1]
        if name not in subckts:
            raise NetlistError(f"{tokens[0]} names unknown subcircuit {name}")
        ports = subckts[name][0]
        nodes = plain[:-1]
        if len(nodes) != len(ports):
            raise NetlistError(f"{tokens[0]}: {len(nodes)} nodes for {len(ports)} ports of {name}")
        return nodes, name
    if kind == "n":
        return plain[:4], None
    if kind in "rcvilbfh":
        return plain[:2], None
    if kind in "eg":
        return plain[:4], None
    raise NetlistError(f"element kind {tokens[0]!r} not handled")


def is_wire_load(tokens):
    return tokens[0].startswith("c") and "cwire" in " ".join(tokens[3:])


def flatten(subckts, top):
    """Each flat net with its count of wire-load capacitors."""
    loads = {}

    def walk(name, mapping, prefix):
        ports, elements = subckts[name]
        for tokens in elements:
            nodes, child = terminals(tokens, subckts)
            flat = [mapping.get(n, prefix + n) for n in nodes]
            if child is None:
                for net in flat:
                    loads.setdefault(net, 0)
                if is_wire_load(tokens):
                    for net in flat:
                        loads[net] += 1
            else:
                child_ports = subckts[child][0]
                walk(child, dict(zip(child_ports, flat)), prefix + tokens[0] + ".")

    if top not in subckts:
        raise NetlistError(f"no subcircuit {top}")
    walk(top, {p: p for p in subckts[top][0]}, "")
    return loads


def unloaded(files, top):
    """Flat nets of top, other than supplies and top's ports, with no wire load."""
    subckts = {}
    for path in files:
        for name, body in parse(Path(path).read_text()).items():
            if name in subckts:
                raise NetlistError(f"subcircuit {name} defined twice")
            subckts[name] = body
    loads = flatten(subckts, top)
    exempt = SUPPLIES | set(subckts[top][0])
    return sorted(n for n, count in loads.items()
                  if count == 0 and n not in exempt and n.split(".")[-1] not in SUPPLIES)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    top_file, top, folder = argv[1], argv[2], Path(argv[3])
    files = sorted(set(folder.glob("*.sp")) | {Path(top_file)})
    missing = unloaded(files, top)
    for net in missing:
        print(f"no wire load: {net}")
    print(f"{len(missing)} nets without wire load in {top}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
