# ----------------------------------------------------------------------------
# transmit_cells.py  Writes the transmit cell schematics and symbols
# ----------------------------------------------------------------------------

import transmit_sizes as size
from clock_schematic import cell_directory
from transmit_schematic import Sheet, symbol

cells = cell_directory()


def inverter(s, name, a, y, n, p, nmodel="nmos_slvt", pmodel="pmos_slvt", note=None):
    s.fet("pfet", f"N{name}p", pmodel, p, y, a, "vdd", note)
    s.fet("nfet", f"N{name}n", nmodel, n, y, a, "vss")


# ---- cmlsel2
def cmlsel2():
    s = Sheet()
    s.ports(["vdd", "vss", "vcm", "de", "deb", "do", "dob", "ck", "ckb", "q", "qb"])
    s.column(0, -400)
    s.text(-60, -520, "Even pair on ck, odd pair on ckb, no tail: q = de while ck is high")
    s.two("res", "R1", size.sel_r, "vdd", "q", size.sel_r_note)
    s.two("res", "R2", size.sel_r, "vdd", "qb")
    s.next_column()
    s.fet("nfet", "N1", "nmos_slvt", size.sel_data, "qb", "de", "se", size.sel_data_note)
    s.fet("nfet", "N2", "nmos_slvt", size.sel_data, "q", "deb", "se")
    s.fet("nfet", "N5", size.sel_ck_model, size.sel_ck, "se", "ckg", "vss", size.sel_ck_note)
    s.next_column()
    s.fet("nfet", "N3", "nmos_slvt", size.sel_data, "qb", "do", "so")
    s.fet("nfet", "N4", "nmos_slvt", size.sel_data, "q", "dob", "so")
    s.fet("nfet", "N6", size.sel_ck_model, size.sel_ck, "so", "ckbg", "vss")
    s.next_column()
    s.two("cap", "C1", size.sel_cc, "ck", "ckg", size.sel_cc_note)
    s.two("res", "R3", size.sel_rb, "ckg", "vcm")
    s.two("cap", "C2", size.sel_cc, "ckb", "ckbg")
    s.two("res", "R4", size.sel_rb, "ckbg", "vcm")
    s.write(cells / "cmlsel2.sch", __file__)
    symbol(cells / "cmlsel2.sym", ["vdd", "vss", "vcm", "de", "deb", "do", "dob", "ck", "ckb"], ["q", "qb"])


# ---- cml2cmos
def cml2cmos():
    s = Sheet()
    s.ports(["vdd", "vss", "a", "ab", "y"])
    s.column(0, -400)
    s.text(-60, -560, "Two tail-less mirror stages with swapped inputs, a second mirror stage between them, two inverters")
    s.fet("pfet", "N3", "pmos_slvt", size.cc_p1, "m1", "m1", "vdd", size.cc_p1_note)
    s.fet("nfet", "N1", "nmos_slvt", size.cc_n1, "m1", "a", "vss", size.cc_n1_note)
    s.fet("pfet", "N4", "pmos_slvt", size.cc_p1, "o1", "m1", "vdd")
    s.fet("nfet", "N2", "nmos_slvt", size.cc_n1, "o1", "ab", "vss")
    s.next_column()
    s.fet("pfet", "N7", "pmos_slvt", size.cc_p1, "m2", "m2", "vdd")
    s.fet("nfet", "N5", "nmos_slvt", size.cc_n1, "m2", "ab", "vss")
    s.fet("pfet", "N8", "pmos_slvt", size.cc_p1, "o2", "m2", "vdd")
    s.fet("nfet", "N6", "nmos_slvt", size.cc_n1, "o2", "a", "vss")
    s.next_column()
    s.fet("pfet", "N11", "pmos_slvt", size.cc_p2, "m3", "m3", "vdd", size.cc_2_note)
    s.fet("nfet", "N9", "nmos_slvt", size.cc_n2, "m3", "o1", "vss")
    s.fet("pfet", "N12", "pmos_slvt", size.cc_p2, "q", "m3", "vdd")
    s.fet("nfet", "N10", "nmos_slvt", size.cc_n2, "q", "o2", "vss")
    s.next_column()
    inverter(s, "13", "q", "n", size.cc_bn, size.cc_bp, note=size.cc_b_note)
    inverter(s, "15", "n", "y", size.cc_on, size.cc_op, note=size.cc_o_note)
    s.write(cells / "cml2cmos.sch", __file__)
    symbol(cells / "cml2cmos.sym", ["vdd", "vss", "a", "ab"], ["y"])


# ---- sstdrv
def sstdrv():
    s = Sheet()
    s.ports(["vdd", "vss", "a", "pad"])
    s.column(0, -400)
    s.text(-60, -520, "Three pre-driver inverters and the output inverter: pad follows a")
    nets = ["a", "p1", "p2", "p3", "drv"]
    for i in range(4):
        n, p, note = size.sst[i]
        inverter(s, f"{2 * i + 1}", nets[i], nets[i + 1], n, p, note=note)
        s.next_column()
    s.two("res", "R1", size.sst_rs, "drv", "pad", size.sst_rs_note)
    s.write(cells / "sstdrv.sch", __file__)
    symbol(cells / "sstdrv.sym", ["vdd", "vss", "a"], ["pad"])


# ---- txmux8
def txmux8():
    s = Sheet()
    data = [f"d{k}" for k in range(8)]
    phases = [f"ph{k}" for k in range(8)]
    s.ports(["vdd", "vss"] + data + phases + ["q", "qb"], x=-600)
    count = [0]

    def name():
        count[0] += 1
        return "N" + str(count[0])

    def nand(inputs, y, n, p, note=None):
        for i, a in enumerate(inputs):
            s.fet("pfet", name(), "pmos_slvt", p, y, a, "vdd", note if i == 0 else None)
        chain = [y] + [f"{y}_{i}" for i in range(1, len(inputs))] + ["vss"]
        for i, a in enumerate(inputs):
            s.fet("nfet", name(), "nmos_slvt", n, chain[i], a, chain[i + 1])

    def nor(inputs, y, n, p, note=None):
        chain = ["vdd"] + [f"{y}_{i}" for i in range(1, len(inputs))] + [y]
        for i, a in enumerate(inputs):
            s.fet("pfet", name(), "pmos_slvt", p, chain[i + 1], a, chain[i], note if i == 0 else None)
        for a in inputs:
            s.fet("nfet", name(), "nmos_slvt", n, y, a, "vss")

    def inv(a, y, n, p, note=None):
        s.fet("pfet", name(), "pmos_slvt", p, y, a, "vdd", note)
        s.fet("nfet", name(), "nmos_slvt", n, y, a, "vss")

    # clock complements
    s.column(-300, 0)
    s.text(-360, -160, "Latch clock complements")
    inv("ph4", "ph4b", *size.mx_phinv, note=size.mx_phinv_note)
    inv("ph0", "ph0b", *size.mx_phinv)

    # retiming latches
    s.column(0, 0)
    s.text(-60, -160, "Retiming latches: d0-d3 open while ph4 is high, d4-d7 while ph0 is high")
    gate_n, gate_p = size.mx_tg
    back_n, back_p = size.mx_fb
    for k in range(8):
        ck, ckb = ("ph4", "ph4b") if k < 4 else ("ph0", "ph0b")
        note = size.mx_latch_note if k == 0 else None
        s.fet("nfet", name(), "nmos_lvt", gate_n, data[k], ck, f"x{k}", note)
        s.fet("pfet", name(), "pmos_lvt", gate_p, data[k], ckb, f"x{k}")
        inv(f"x{k}", f"xb{k}", *size.mx_linv)
        s.fet("pfet", name(), "pmos_lvt", back_p, f"f{k}", f"xb{k}", "vdd")
        s.fet("nfet", name(), "nmos_lvt", back_n, f"f{k}", f"xb{k}", "vss")
        s.fet("nfet", name(), "nmos_lvt", back_n, f"f{k}", ckb, f"x{k}")
        s.fet("pfet", name(), "pmos_lvt", back_p, f"f{k}", ck, f"x{k}")
        s.next_column()

    # phase selection
    s.column(0, 1400)
    s.text(-60, 1240, "Phase gates: t_k low while ph_k selects a one, c_k low while it selects a zero")
    s.text(-60, 1200, "The ph_k foot is shared, so its drain always reaches t_k or c_k and never floats")
    nand_n, nand_p = size.mx_nand2
    for k in range(8):
        first = k == 0
        s.fet("pfet", name(), "pmos_slvt", nand_p, f"t{k}", phases[k], "vdd", size.mx_nand2_note if first else None)
        s.fet("pfet", name(), "pmos_slvt", nand_p, f"t{k}", f"x{k}", "vdd")
        s.fet("pfet", name(), "pmos_slvt", nand_p, f"c{k}", phases[k], "vdd")
        s.fet("pfet", name(), "pmos_slvt", nand_p, f"c{k}", f"xb{k}", "vdd")
        s.fet("nfet", name(), "nmos_slvt", nand_n, f"t{k}", f"x{k}", f"s{k}")
        s.fet("nfet", name(), "nmos_slvt", nand_n, f"c{k}", f"xb{k}", f"s{k}")
        s.fet("nfet", name(), "nmos_slvt", size.mx_foot, f"s{k}", phases[k], "vss", size.mx_foot_note if first else None)
        s.next_column()

    # merge
    s.column(0, 3000)
    s.text(-60, 2840, "Merge: both rails pass the same gate depth so q and qb cross together")
    nand([f"t{k}" for k in range(4)], "u0", *size.mx_nand4, note=size.mx_nand4_note)
    s.next_column()
    nand([f"t{k}" for k in range(4, 8)], "u1", *size.mx_nand4)
    s.next_column()
    nand([f"c{k}" for k in range(4)], "v0", *size.mx_nand4)
    s.next_column()
    nand([f"c{k}" for k in range(4, 8)], "v1", *size.mx_nand4)
    s.next_column()
    nor(["u0", "u1"], "qb", *size.mx_nor2, note=size.mx_nor2_note)
    s.next_column()
    nor(["v0", "v1"], "q", *size.mx_nor2)
    s.write(cells / "txmux8.sch", __file__)
    symbol(cells / "txmux8.sym", ["vdd", "vss"] + data + phases, ["q", "qb"])


cmlsel2()
cml2cmos()
sstdrv()
txmux8()
