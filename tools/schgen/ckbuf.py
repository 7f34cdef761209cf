# ----------------------------------------------------------------------------
# ckbuf.py  Writes the ckbuf schematic and symbol
# ----------------------------------------------------------------------------

from clock_schematic import Sheet, cell_directory, cml_stage, write_symbol

cells = cell_directory()
s = Sheet()
s.ports(-400, -300, ["vdd", "vss", "vcm", "a", "ab", "q", "qb"])
cml_stage(s, 0, 0, ("a", "ab"), ("q", "qb"), 200, 110, "100f", {
    "cap": "100 fF: 0.85 of the input reaches the 200-fin gate",
    "bias": "10k to vcm: 160 MHz corner. Low value because gate-drain leakage lifts the gate",
    "load": "110 ohm: spine and 18 inputs, tau 13 ps at tt",
    "pair": "200 fins: 0.3 V into 140 fF at ss_hot, about 5.5 mA",
})
s.write(cells / "ckbuf.sch", __file__)
write_symbol(cells / "ckbuf.sym", ["vdd", "vss", "vcm", "a", "ab"], ["q", "qb"])
