# ----------------------------------------------------------------------------
# transmit_schematic.py  Schematic and symbol writer for the transmit cells
# ----------------------------------------------------------------------------
"""Devices are stacked in columns and joined by net labels on their
terminals, so the sheet needs no wires."""

from clock_schematic import write_sheet


class Sheet:
    def __init__(self):
        self.lines = []
        self.label_count = 0
        self.x = 0
        self.y = 0
        self.column_width = 260
        self.row_height = 140
        self.top = 0

    def text(self, x, y, words, size=0.25):
        self.lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")

    def label(self, x, y, net, flip=0):
        self.label_count += 1
        self.lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{self.label_count} lab={net}}}")

    def ports(self, names, x=-400, y=-400):
        for i, net in enumerate(names):
            self.lines.append(f"C {{iopin.sym}} {x} {y + 40 * i} 0 0 {{name=p{i + 1} lab={net}}}")

    def column(self, x, y):
        self.x, self.y, self.top = x, y, y

    def next_column(self):
        self.x += self.column_width
        self.y = self.top

    def fet(self, kind, name, model, nfin, drain, gate, source, note=None):
        x, y = self.x, self.y
        bulk = "vss" if kind == "nfet" else "vdd"
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} model={model} nfin={nfin}}}")
        self.label(x + 20, y - 30, drain, 1)
        self.label(x - 20, y, gate)
        self.label(x + 20, y + 30, source, 1)
        self.label(x + 20, y, bulk, 1)
        if note:
            self.text(x - 60, y - 70, note)
        self.y += self.row_height

    def two(self, kind, name, value, plus, minus, note=None):
        x, y = self.x, self.y
        self.lines.append(f"C {{{kind}.sym}} {x} {y} 0 0 {{name={name} value={value}}}")
        self.label(x, y - 30, plus, 1)
        self.label(x, y + 30, minus, 1)
        if note:
            self.text(x - 60, y - 70, note)
        self.y += self.row_height

    def write(self, path, generator):
        write_sheet(path, self.lines, generator)


def symbol(path, left, right):
    """left, right: port names down each side; the .subckt order is left then right."""
    rows = max(len(left), len(right))
    height = 20 * rows + 20
    out = ["v {xschem version=3.4.6 file_version=1.2}", "G {}",
           'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"}',
           "V {}", "S {}", "E {}", f"B 4 -60 -{height // 2 + 10} 60 {height // 2 + 10} {{}}"]
    pins = []
    for side, names in (("l", left), ("r", right)):
        for i, net in enumerate(names):
            y = -height // 2 + 20 + 20 * i
            x = -60 if side == "l" else 60
            pins.append((net, x, y))

    texts = []
    for net, x, y in pins:
        end = x - 20 if x < 0 else x + 20
        out.append(f"L 4 {min(x, end)} {y} {max(x, end)} {y} {{}}")
        out.append(f"B 5 {end - 2.5} {y - 2.5} {end + 2.5} {y + 2.5} {{name={net} dir=inout}}")
        text_x = x + 5 if x < 0 else x - 5
        texts.append(f"T {{{net}}} {text_x} {y - 6} 0 {0 if x < 0 else 1} 0.15 0.15 {{}}")
    out += texts
    out.append(f"T {{@symname}} -30 {height // 2 - 5} 0 0 0.2 0.2 {{}}")
    out.append(f"T {{@name}} -30 -{height // 2 + 30} 0 0 0.2 0.2 {{}}")
    with open(path, "w") as handle:
        handle.write("\n".join(out) + "\n")
