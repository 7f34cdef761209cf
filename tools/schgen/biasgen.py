# ----------------------------------------------------------------------------
# biasgen.py  Writes the biasgen schematic and symbol
# ----------------------------------------------------------------------------

from clock_schematic import Sheet, cell_directory, write_symbol

cells = cell_directory()
s = Sheet()
s.ports(-400, -300, ["vdd", "vss", "ibias", "vcm"])
s.nfet(0, 0, "N1", "nmos_lvt", 4, "ibias", "ibias", "vss",
       note="4 fins at 50 uA: vcm near 0.42 V at tt, same flavour as the latches' clock pairs")
s.res(0, 160, "R1", "1k", "ibias", "vcm",
      note="Filter: keeps clock kickback on vcm off the diode node")
s.cap(0, 320, "C1", "10p", "vcm", "vss",
      note="2.5 ohm at 12.5 GHz against the bias resistors' kickback. vcm feeds only gate bias resistors, so it carries no DC")
s.write(cells / "biasgen.sch", __file__)
write_symbol(cells / "biasgen.sym", ["vdd", "vss", "ibias"], ["vcm"])
