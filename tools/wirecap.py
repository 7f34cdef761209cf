# ----------------------------------------------------------------------------
# wirecap.py  Adds the estimated wire load to each local net
# ----------------------------------------------------------------------------
"""Reads one xschem leaf-cell netlist and writes it with a capacitor of
wire_cap * wire_scale * cap_scale from every net of the cell to vss.

Supply nets (vdd, vss) carry none. The capacitors are named Cwire_<net>."""

import re
import sys

SUPPLIES = {"vdd", "vss", "0"}


def joined(text):
    """Netlist lines with every '+' continuation joined to its line, and every
    '*+' continuation to the comment before it."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.startswith("*+") and lines and lines[-1].startswith("*"):
            lines[-1] += " " + line[2:].strip()
        else:
            lines.append(line)
    return lines


def add_wire_caps(text):
    lines = joined(text)
    subckt = [i for i, line in enumerate(lines) if line.lower().startswith(".subckt")]
    ends = [i for i, line in enumerate(lines) if line.lower().startswith(".ends")]
    if len(subckt) != 1 or len(ends) != 1 or ends[0] < subckt[0]:
        raise ValueError("expected exactly one .subckt ... .ends block")

    nets = []
    ports = lines[subckt[0]].split()[2:]
    nets.extend(ports)
    for line in lines[subckt[0] + 1:ends[0]]:
        words = line.split()
        if not words or line.startswith("*") or line.startswith("."):
            continue
        kind = words[0][0].upper()
        if kind == "N" or kind == "M":
            terminals = words[1:5]
        elif kind in "RC":
            terminals = words[1:3]
        elif kind == "X":
            terminals = [w for w in words[1:-1] if "=" not in w]
        else:
            raise ValueError(f"unexpected element in leaf cell: {line}")
        nets.extend(terminals)

    seen = []
    for net in nets:
        if net.lower() not in SUPPLIES and net not in seen:
            seen.append(net)

    loads = ["* wire load, one capacitor a net"]
    for net in seen:
        name = re.sub(r"[^A-Za-z0-9_]", "_", net)
        loads.append(f"Cwire_{name} {net} vss {{wire_cap*wire_scale*cap_scale}}")
    out = lines[:ends[0]] + loads + lines[ends[0]:]
    return "\n".join(out) + "\n", len(seen)


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: wirecap.py RAW_NETLIST OUT_NETLIST")
    with open(argv[1]) as handle:
        text = handle.read()
    result, count = add_wire_caps(text)
    with open(argv[2], "w") as handle:
        handle.write(result)
    print(f"{argv[2]}: {count} wire loads")


if __name__ == "__main__":
    main(sys.argv)
