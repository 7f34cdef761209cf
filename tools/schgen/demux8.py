# ----------------------------------------------------------------------------
# demux8.py  Writes the demux8 schematic and symbol
# ----------------------------------------------------------------------------

from receive_schematic import Sheet, cell_directory, symbol

cells = cell_directory()

s = Sheet()
ports = ["vdd", "vss", "d"] + [f"ph{k}" for k in range(8)] + [f"q{k}" for k in range(8)]
s.ports(-800, -400, ports)
MODEL_N, MODEL_P = "nmos_lvt", "pmos_lvt"


def inverter(name, x, y, a, z, fins):
    s.fet("pfet", x, y, f"N{name}p", MODEL_P, fins, z, a, "vdd")
    s.fet("nfet", x, y + 100, f"N{name}n", MODEL_N, fins, z, a, "vss")


def latch(name, x, y, din, en, enb, out, fwd, fb):
    """Clocked-CMOS latch, transparent while en is high, out follows din."""
    mid, st = f"{name}_x", f"{name}"
    # input clocked inverter
    s.fet("pfet", x, y, f"N{name}ip", MODEL_P, fwd, f"{st}_pi", din, "vdd")
    s.fet("pfet", x, y + 80, f"N{name}ipc", MODEL_P, fwd, mid, enb, f"{st}_pi")
    s.fet("nfet", x, y + 160, f"N{name}inc", MODEL_N, fwd, mid, en, f"{st}_ni")
    s.fet("nfet", x, y + 240, f"N{name}in", MODEL_N, fwd, f"{st}_ni", din, "vss")
    # output inverter
    inverter(f"{name}o", x + 120, y + 80, mid, out, fwd)
    # feedback clocked inverter
    s.fet("pfet", x + 240, y, f"N{name}fp", MODEL_P, fb, f"{st}_pf", out, "vdd")
    s.fet("pfet", x + 240, y + 80, f"N{name}fpc", MODEL_P, fb, mid, en, f"{st}_pf")
    s.fet("nfet", x + 240, y + 160, f"N{name}fnc", MODEL_N, fb, mid, enb, f"{st}_nf")
    s.fet("nfet", x + 240, y + 240, f"N{name}fn", MODEL_N, fb, f"{st}_nf", out, "vss")


# phase inverters
s.text(-600, -960, "Phase inverters", 0.3)
for k in range(8):
    fins = 4 if k in (1, 4) else 2
    inverter(f"phb{k}", -600 + 120 * k, -900, f"ph{k}", f"phb{k}", fins)
s.text(-600, -700, "2 fins drive one latch; 4 fins on ph1 and ph4, which clock 9 and 5 latches")

# capture: bit k held from the falling edge of ph_k
s.text(0, -560, "Capture latches, bit k held from the falling edge of ph_k", 0.3)
for k in range(8):
    latch(f"cap{k}", 400 * k, -400, "d", f"ph{k}", f"phb{k}", f"c{k}", 2, 1)
s.text(0, -130, "2 fins forward for the 80 ps bit; 1 fin feedback only keeps the state")

# first half moved on by ph4, while bits 0..3 are all held
s.text(0, 40, "Bits 0 to 3 retimed while ph4 is high, so all eight are held together during ph0 to ph3 of the next word", 0.3)
for k in range(4):
    latch(f"mid{k}", 400 * k, 100, f"c{k}", "ph4", "phb4", f"m{k}", 2, 1)

# word out while ph1 is high
s.text(0, 540, "Word latches, transparent while ph1 is high: the word changes at the rising edge of ph1", 0.3)
for k in range(8):
    source = f"m{k}" if k < 4 else f"c{k}"
    latch(f"out{k}", 400 * k, 600, source, "ph1", "phb1", f"q{k}", 2, 1)
s.text(0, 870, "2 fins forward: drives an INVx1 load and the wire")

s.write(cells / "demux8.sch", __file__)
symbol(cells / "demux8.sym", [(p, "inout") for p in ports])
