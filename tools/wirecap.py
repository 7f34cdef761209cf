# ----------------------------------------------------------------------------
# wirecap.py  Adds the estimated wire load to each local net
# ----------------------------------------------------------------------------
"""Reads one xschem leaf-cell netlist and writes it with a capacitor of
wire_cap * wire_scale * cap_scale from every net of the cell to vss, once a
net of the flattened cell where the cell is drawn from unit subcircuits.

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


def blocks(lines):
    """(start, end) line indices of every .subckt ... .ends block."""
    found = []
    start = None
    for i, line in enumerate(lines):
        head = line.split()[0].lower() if line.split() else ""
        if head == ".subckt":
            if start is not None:
                raise ValueError("nested .subckt")
            start = i
        elif head == ".ends":
            if start is None:
                raise ValueError(".ends without .subckt")
            found.append((start, i))
            start = None
    if start is not None:
        raise ValueError(".subckt without .ends")
    if not found:
        raise ValueError("expected a .subckt ... .ends block")
    return found


def block_nets(lines, start, end):
    """(ports, nets in order of first use) of one subcircuit, supplies left out."""
    ports = lines[start].split()[2:]
    nets = list(ports)
    for line in lines[start + 1:end]:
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
    return [p for p in ports if p.lower() not in SUPPLIES], seen


def add_wire_caps(text):
    """The netlist with one wire load a net. A cell drawn from repeated units
    holds one subcircuit for the cell and one for each unit: the cell's
    subcircuit (the one that no other instances) loads all its nets, and each
    unit only its inner nets, whose ports the level above already loads, so
    that the flattened cell has one load a net."""
    lines = joined(text)
    found = blocks(lines)
    names = [lines[start].split()[1] for start, _ in found]
    used = {line.split()[-1] for line in lines
            if line[:1].upper() == "X" and len(line.split()) > 1}
    tops = [name for name in names if name not in used]
    if len(tops) != 1 or len(set(names)) != len(names):
        raise ValueError(f"expected one top subcircuit among {names}")
    out = []
    done = 0
    total = 0
    for (start, end), name in zip(found, names):
        ports, nets = block_nets(lines, start, end)
        if name != tops[0]:
            nets = [net for net in nets if net not in ports]
        loads = ["* wire load, one capacitor a net" if name == tops[0]
                 else "* wire load, one capacitor an inner net"]
        for net in nets:
            label = re.sub(r"[^A-Za-z0-9_]", "_", net)
            loads.append(f"Cwire_{label} {net} vss {{wire_cap*wire_scale*cap_scale}}")
        out += lines[done:end] + loads
        done = end
        total += len(nets)
    out += lines[done:]
    return "\n".join(out) + "\n", total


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
