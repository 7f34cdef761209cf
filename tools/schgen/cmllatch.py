# ----------------------------------------------------------------------------
# cmllatch.py  Writes the cmllatch schematic and symbol
# ----------------------------------------------------------------------------

from receive_schematic import Sheet, cell_directory, symbol

cells = cell_directory()

s = Sheet()
s.ports(-600, -300, ["vdd", "vss", "vcm", "d", "db", "ck", "ckb", "q", "qb"])

# loads
s.two("res", -200, -300, "R1", 1000, "vdd", "q")
s.two("res", 0, -300, "R2", 1000, "vdd", "qb")
s.text(80, -330, "1 kohm: 0.42 V swing at tt, 0.32 V at ss_hot; the low level must sit near the hold node so the off latching FET is off")

# tracking pair
s.fet("nfet", -300, -100, "N1", "nmos_slvt", 20, "qb", "d", "track")
s.fet("nfet", -100, -100, "N2", "nmos_slvt", 20, "q", "db", "track")
s.text(-380, -160, "20 fins: low VGS leaves VDS for the clock FET at 0.525 V in")
# latching pair
s.fet("nfet", 100, -100, "N3", "nmos_slvt", 20, "qb", "q", "hold")
s.fet("nfet", 300, -100, "N4", "nmos_slvt", 20, "q", "qb", "hold")
s.text(100, -160, "20 fins: holds a full-swing line step against the leak of the tracking side")

# clock devices
s.fet("nfet", -200, 100, "N5", "nmos_rvt", 24, "track", "ckg", "vss")
s.fet("nfet", 200, 100, "N6", "nmos_rvt", 40, "hold", "ckbg", "vss")
s.text(-300, 180, "24 fins track, 40 fins hold: the stronger hold side closes the latch before the next stage opens")
s.text(-300, 160, "RVT, not LVT: an LVT clock FET leaks enough near the clock low to let the line flip a holding latch")

# clock coupling
s.two("cap", -500, 300, "C1", "20f", "ck", "ckg")
s.two("res", -400, 300, "R3", "20k", "ckg", "vcm")
s.two("cap", -200, 300, "C2", "20f", "ckb", "ckbg")
s.two("res", -100, 300, "R4", "20k", "ckbg", "vcm")
s.text(0, 290, "20 fF against about 2 fF of gate keeps most of the clock swing")
s.text(0, 310, "20 kohm: 0.4 GHz corner, settles in 2 ns")
s.write(cells / "cmllatch.sch", __file__)
symbol(cells / "cmllatch.sym", [("vdd", "inout"), ("vss", "inout"), ("vcm", "inout"), ("d", "inout"), ("db", "inout"),
                              ("ck", "inout"), ("ckb", "inout"), ("q", "inout"), ("qb", "inout")])
