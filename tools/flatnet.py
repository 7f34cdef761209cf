# ----------------------------------------------------------------------------
# flatnet.py  Flattened, name-free form of a leaf cell's built netlist
# ----------------------------------------------------------------------------
"""Reads one built cell netlist (its top subcircuit and any unit subcircuits
that it instances), flattens it, and prints one line a device, sorted:

    N nmos_lvt nfin=4 | ibias ibias vss vss
    C cap_scale*10p | vcm vss

Ports and supplies keep their names. An inner net is named by a digest of
what it joins, refined until the nets split no further, so that the form
does not depend on instance or inner net names: two netlists with the same
devices, sizes and connections print the same lines. Resistor and capacitor
ends are unordered; a transistor's terminals keep their order (d g s b).

    flatnet.py NETLIST               the form on stdout
    flatnet.py NETLIST OUT           the form into OUT, with its header
"""

import hashlib
import sys

GLOBALS = {"0", "vss", "vdd"}
ROUNDS = 64


class NetlistError(Exception):
    """A netlist that this reader cannot take."""


def joined(text):
    """Lines with '+' continuations joined; comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    """{name: (ports, body lines)} of every .subckt in the text."""
    found = {}
    current = None
    for line in joined(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]}")
            if len(words) < 2:
                raise NetlistError("a .subckt without a name")
            current = (words[1], [w for w in words[2:] if "=" not in w], [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            if current[0] in found:
                raise NetlistError(f"subcircuit {current[0]} defined twice")
            found[current[0]] = (current[1], current[2])
            current = None
        elif current is not None:
            current[2].append(line)
        elif not head.startswith("."):
            raise NetlistError(f"element outside any subcircuit: {line}")
    if current is not None:
        raise NetlistError(f"subcircuit {current[0]} has no .ends")
    if not found:
        raise NetlistError("no .subckt in the netlist")
    return found


def top_name(subs):
    """The one subcircuit that no other one instances."""
    used = set()
    for _, body in subs.values():
        for line in body:
            if line[0].upper() == "X":
                used.add(line.split()[-1])
    tops = [name for name in subs if name not in used]
    if len(tops) != 1:
        raise NetlistError(f"expected one top subcircuit, found {sorted(tops)}")
    return tops[0]


def value_text(words):
    """A resistor's or capacitor's value with spaces and braces taken out."""
    return "".join(words).replace("{", "").replace("}", "")


def flatten(subs, name, nets, path, depth=0):
    """Devices of subcircuit name as (kind, size, terminals, symmetric)."""
    if depth > 16:
        raise NetlistError(f"instances nest deeper than 16 at {path}")
    ports, body = subs[name]
    if len(nets) != len(ports):
        raise NetlistError(f"{path or name}: {len(nets)} nets for {len(ports)} ports")
    local = dict(zip(ports, nets))

    def net(word):
        if word in local:
            return local[word]
        if word.lower() in GLOBALS:
            return word.lower()
        return f"{path}{word}"

    devices = []
    for line in body:
        words = line.split()
        kind = words[0][0].upper()
        if kind in "NM":
            if len(words) < 6:
                raise NetlistError(f"short transistor line: {line}")
            params = sorted(w.replace(" ", "") for w in words[6:])
            devices.append((kind, words[5] + " " + " ".join(params),
                            [net(w) for w in words[1:5]], False))
        elif kind in "RC":
            if len(words) < 4:
                raise NetlistError(f"short {kind} line: {line}")
            devices.append((kind, value_text(words[3:]), [net(w) for w in words[1:3]], True))
        elif kind == "X":
            child = words[-1]
            if "=" in child:
                raise NetlistError(f"instance with parameters: {line}")
            if child in subs:
                devices += flatten(subs, child, [net(w) for w in words[1:-1]],
                                   f"{path}{words[0]}.", depth + 1)
            else:
                devices.append(("X", child, [net(w) for w in words[1:-1]], False))
        else:
            raise NetlistError(f"unexpected element: {line}")
    return devices


def digest(text):
    return hashlib.sha1(text.encode()).hexdigest()[:12]


def canonical(text):
    """Sorted device lines of the flattened top subcircuit."""
    subs = subcircuits(text)
    top = top_name(subs)
    ports = subs[top][0]
    devices = flatten(subs, top, list(ports), "")
    named = set(ports) | GLOBALS
    nets = {n for _, _, terms, _ in devices for n in terms}
    color = {n: (n if n in named else "inner") for n in nets}
    touches = {n: [] for n in nets}
    for index, (_, _, terms, _) in enumerate(devices):
        for role, n in enumerate(terms):
            touches[n].append((index, role))
    count = len(set(color.values()))
    for _ in range(ROUNDS):
        fresh = {}
        for n in nets:
            if n in named:
                fresh[n] = n
                continue
            seen = []
            for index, role in touches[n]:
                kind, size, terms, symmetric = devices[index]
                others = [color[t] for k, t in enumerate(terms) if k != role]
                if symmetric:
                    seen.append(f"{kind} {size} {sorted(others)}")
                else:
                    seen.append(f"{kind} {size} {role} {others}")
            fresh[n] = "#" + digest(color[n] + "|" + "|".join(sorted(seen)))
        color = fresh
        new_count = len(set(color.values()))
        if new_count == count:
            break
        count = new_count
    lines = []
    for kind, size, terms, symmetric in devices:
        names = [color[t] for t in terms]
        if symmetric:
            names.sort()
        lines.append(f"{kind} {size} | {' '.join(names)}")
    return sorted(lines)


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: flatnet.py NETLIST [OUT]")
    try:
        with open(argv[1]) as handle:
            lines = canonical(handle.read())
    except (OSError, NetlistError) as error:
        sys.exit(f"flatnet.py: {argv[1]}: {error}")
    if len(argv) == 2:
        print("\n".join(lines))
        return
    header = ["* Generated by tools/flatnet.py from the built netlist of the cell;",
              "* one line a device, sorted, inner nets named by what they join.",
              "* tests/test_flatnet.py compares each cell's build against this form."]
    with open(argv[2], "w") as handle:
        handle.write("\n".join(header + lines) + "\n")


if __name__ == "__main__":
    main(sys.argv)
