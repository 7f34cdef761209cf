# ----------------------------------------------------------------------------
# ckdeskew.py  Deskew line schematic: decoder, switched loads, CML stages
# ----------------------------------------------------------------------------

from clock_schematic import Sheet, cell_directory, write_symbol

cells = cell_directory()

STAGES = 9          # eight loaded, one clean
LOADED = 8
PAIR_FINS = 56
PAIR_MODEL = "nmos_rvt"
LOAD_OHM = 450
COUPLE = "24f"
BIAS_OHM = "10k"
UNIT_CAP = "3.2f"
SWITCH_FINS = 8
LOGIC_FINS = 1

s = Sheet()
count = {"N": 0, "R": 0, "C": 0}


def name(kind):
    count[kind] += 1
    return f"{kind}{count[kind]}"


def nmos(x, y, d, g, src, model="nmos_lvt", nfin=LOGIC_FINS, note=None):
    s.nfet(x, y, name("N"), model, nfin, d, g, src, note=note)


def pmos(x, y, d, g, src, nfin=LOGIC_FINS, note=None):
    s.pfet(x, y, name("N"), "pmos_lvt", nfin, d, g, src, note=note)


# static CMOS gates, one column of devices at (x, y)
def inv(x, y, a, out, note=None):
    pmos(x, y, out, a, "vdd", note=note)
    nmos(x, y + 100, out, a, "vss")


def nand(x, y, ins, out, tag, note=None):
    for i, a in enumerate(ins):
        pmos(x + 120 * i, y, out, a, "vdd", note=note if i == 0 else None)
    nodes = [out] + [f"{tag}_{i}" for i in range(1, len(ins))] + ["vss"]
    for i, a in enumerate(ins):
        nmos(x + 120 * i, y + 100, nodes[i], a, nodes[i + 1])


def nor(x, y, ins, out, tag, note=None):
    nodes = ["vdd"] + [f"{tag}_{i}" for i in range(1, len(ins))] + [out]
    for i, a in enumerate(ins):
        pmos(x + 120 * i, y, nodes[i + 1], a, nodes[i], note=note if i == 0 else None)
    for i, a in enumerate(ins):
        nmos(x + 120 * i, y + 100, out, a, "vss")


def aoi21(x, y, a, b, c, out, tag, note=None):
    """out = not(a.b + c)"""
    pmos(x, y, f"{tag}_p", a, "vdd", note=note)
    pmos(x + 120, y, f"{tag}_p", b, "vdd")
    pmos(x + 240, y, out, c, f"{tag}_p")
    nmos(x, y + 100, out, a, f"{tag}_n")
    nmos(x + 120, y + 100, f"{tag}_n", b, "vss")
    nmos(x + 240, y + 100, out, c, "vss")


def oai21(x, y, a, b, c, out, tag, note=None):
    """out = not((a + b).c)"""
    pmos(x, y, f"{tag}_p", a, "vdd", note=note)
    pmos(x + 120, y, out, b, f"{tag}_p")
    pmos(x + 240, y, out, c, "vdd")
    nmos(x, y + 100, f"{tag}_n", a, "vss")
    nmos(x + 120, y + 100, f"{tag}_n", b, "vss")
    nmos(x + 240, y + 100, out, c, f"{tag}_n")


# ports
s.ports(-600, -400, ["vdd", "vss", "vcm", "a", "ab", "dsk0", "dsk1", "dsk2", "dsk3", "dsk4", "dsk5", "q", "qb"])

# ---- CML stages
x0, y0 = 0, 0
s.text(x0, y0 - 120, "Clock chain: eight loaded stages, then one clean stage for the samplers", 0.4)
inputs = ("a", "ab")
for k in range(1, STAGES + 1):
    x = x0 + 700 * (k - 1)
    outputs = ("q", "qb") if k == STAGES else (f"out{k}", f"out{k}b")
    gates = (f"gate{k}p", f"gate{k}n")
    first = k == 1
    s.cap(x, y0, name("C"), COUPLE, inputs[0], gates[0],
          note="24 fF: about 0.85 of the swing reaches the gate" if first else None)
    s.cap(x + 300, y0, name("C"), COUPLE, inputs[1], gates[1])
    s.res(x, y0 + 160, name("R"), BIAS_OHM, gates[0], "vcm",
          note="10k to vcm: offsets not passed on" if first else None)
    s.res(x + 300, y0 + 160, name("R"), BIAS_OHM, gates[1], "vcm")
    s.res(x, y0 + 320, name("R"), LOAD_OHM, "vdd", outputs[0],
          note="450 ohm: 0.7 to 0.9 ps a 3.2 fF unit at tt" if first else None)
    s.res(x + 300, y0 + 320, name("R"), LOAD_OHM, "vdd", outputs[1])
    s.nfet(x, y0 + 480, name("N"), PAIR_MODEL, PAIR_FINS, outputs[1], gates[0], "vss",
           note="56 RVT fins: gain near one with eight units on at tt" if first else None)
    s.nfet(x + 300, y0 + 480, name("N"), PAIR_MODEL, PAIR_FINS, outputs[0], gates[1], "vss")
    inputs = outputs

# ---- switched loads, unit k on stage (k-1) mod 8 + 1
y1 = y0 + 800
s.text(x0, y1 - 120, "Switched loads: unit k on stage (k-1) mod 8 + 1, both sides", 0.4)
for k in range(1, 64):
    stage = (k - 1) % LOADED + 1
    row = (k - 1) // LOADED
    x = x0 + 700 * (stage - 1)
    y = y1 + 300 * row
    first = k == 1
    s.cap(x, y, name("C"), UNIT_CAP, f"out{stage}", f"load{k}p",
          note="3.2 fF unit in series with its switch" if first else None)
    s.cap(x + 300, y, name("C"), UNIT_CAP, f"out{stage}b", f"load{k}n")
    s.nfet(x, y + 130, name("N"), "nmos_slvt", SWITCH_FINS, f"load{k}p", f"therm{k}", "vss",
           note="8 SLVT fins: low on-resistance, so the unit stays a clean capacitor" if first else None)
    s.nfet(x + 300, y + 130, name("N"), "nmos_slvt", SWITCH_FINS, f"load{k}n", f"therm{k}", "vss")

# ---- decoder
y2 = y1 + 300 * 8 + 200
s.text(x0, y2 - 120, "Decoder: binary code to 63 thermometer lines, static CMOS", 0.4)
s.text(x0, y2 - 80, "therm(8h+l) = high(h+1) or (high(h) and low(l)), built from the complement lines", 0.25)
bits = {"low": ["dsk0", "dsk1", "dsk2"], "high": ["dsk3", "dsk4", "dsk5"]}
for j, (group, (b0, b1, b2)) in enumerate(bits.items()):
    x = x0 + 2400 * j
    y = y2
    # complement of (group >= n)
    nor(x, y, [b0, b1, b2], f"{group}b1", f"{group}g1")
    nor(x + 400, y, [b1, b2], f"{group}b2", f"{group}g2")
    aoi21(x + 700, y, b1, b0, b2, f"{group}b3", f"{group}g3")
    inv(x + 1100, y, b2, f"{group}b4")
    oai21(x, y + 300, b1, b0, b2, f"{group}b5", f"{group}g5")
    nand(x + 400, y + 300, [b2, b1], f"{group}b6", f"{group}g6")
    nand(x + 700, y + 300, [b2, b1, b0], f"{group}b7", f"{group}g7")

# whole rows of eight: therm(8h) = high(h)
y3 = y2 + 700
for h in range(1, 8):
    inv(x0 + 200 * (h - 1), y3, f"highb{h}", f"therm{8 * h}")

y4 = y3 + 300
for h in range(8):
    for low in range(1, 8):
        k = 8 * h + low
        x = x0 + 450 * (low - 1)
        y = y4 + 300 * h
        out = f"therm{k}"
        tag = f"dec{k}"
        if h == 0:
            nand(x, y, [f"highb1", f"lowb{low}"], out, tag)
        elif h == 7:
            nor(x, y, [f"highb7", f"lowb{low}"], out, tag)
        else:
            oai21(x, y, f"highb{h}", f"lowb{low}", f"highb{h + 1}", out, tag)

s.text(x0 + 3400, y2, "Logic at 1 LVT fin: the code changes slowly and each line drives two switches")
s.write(cells / "ckdeskew.sch", __file__)
write_symbol(cells / "ckdeskew.sym",
             ["vdd", "vss", "vcm", "a", "ab", "dsk0", "dsk1", "dsk2", "dsk3", "dsk4", "dsk5"], ["q", "qb"])
