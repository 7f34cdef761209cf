# ----------------------------------------------------------------------------
# clkrx.py  Writes the clkrx schematic and symbol
# ----------------------------------------------------------------------------

from clock_schematic import Sheet, cell_directory, cml_stage, write_symbol

cells = cell_directory()
s = Sheet()
s.ports(-400, -300, ["vdd", "vss", "vcm", "padp", "padn", "q", "qb"])
s.res(-300, -200, "R5", 50, "vdd", "padp", note="50 ohm to vdd as on the data line")
s.res(0, -200, "R6", 50, "vdd", "padn")
cml_stage(s, 0, 0, ("padp", "padn"), ("q", "qb"), 50, 600, "40f", {
    "cap": "40 fF against the 50-fin gate",
    "bias": "10k to vcm: pads sit near 0.75 vdd",
    "load": "600 ohm: light load, 0.4 V swing for ckbuf",
    "pair": "50 fins: 0.45 V out from the pad's 0.35 V, about 1 mA",
})
s.write(cells / "clkrx.sch", __file__)
write_symbol(cells / "clkrx.sym", ["vdd", "vss", "vcm", "padp", "padn"], ["q", "qb"])
