# ----------------------------------------------------------------------------
# receive_schematic.py  Schematic and symbol writer for the receive cells
# ----------------------------------------------------------------------------
"""Devices are joined by net labels on their terminals, so the sheet needs
no wires. Every sheet opens with a note that names its generator."""

import sys
from pathlib import Path

from clock_schematic import cell_directory, generated_note  # noqa: E402

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


class Sheet:
    def __init__(self):
        self.lines = []
        self.nlab = 0

    def lab(self, x, y, net, right=False):
        self.nlab += 1
        flip = "1" if right else "0"
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.nlab} lab={net}}}")

    def text(self, x, y, s, size=0.2):
        self.lines.append(f"T {{{s}}} {x} {y} 0 0 {size} {size} {{}}")

    def ports(self, x, y, names):
        for i, n in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 40 * i} 0 0 {{name=p{i + 1} lab={n}}}")

    def fet(self, kind, x, y, name, model, nfin, d, g, s):
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
        self.lab(x + 20, y - 30, d, right=True)
        self.lab(x - 20, y, g)
        self.lab(x + 20, y + 30, s, right=True)
        self.lab(x + 20, y, "vss" if kind == "nfet" else "vdd", right=True)

    def two(self, sym, x, y, name, value, p, m):
        self.lines.append(f"C {{{sym}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        self.lab(x, y - 30, p, right=True)
        self.lab(x, y + 30, m, right=True)

    def write(self, path, generator):
        lines = [generated_note(self.lines, generator)] + self.lines
        with open(path, "w") as f:
            f.write(HEADER + "\n".join(lines) + "\n")


def symbol(path, pins, width=120):
    left = pins
    h = 20 * (len(left) + 1)
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
           "V {}", "S {}", "E {}",
           f"B 4 -40 -20 {width - 40} {h}  {{}}"]
    for i, (n, d) in enumerate(left):
        y = 20 * i
        out.append(f"B 5 -42.5 {y - 2.5} -37.5 {y + 2.5} {{name={n} dir={d}}}")
        out.append(f"T {{{n}}} -30 {y - 5} 0 0 0.15 0.15 {{}}")
    out.append(f"T {{@symname}} -30 {h + 5} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -30 -40 0 0 0.2 0.2 {{}}")
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")
