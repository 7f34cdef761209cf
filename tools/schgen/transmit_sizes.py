# ----------------------------------------------------------------------------
# transmit_sizes.py  Device sizes and notes for the transmit cells
# ----------------------------------------------------------------------------

# ---- cmlsel2
sel_r         = 450
sel_r_note    = "450 ohm: 0.3 V swing at vcm 0.45 V"
sel_data      = 24
sel_data_note = "24 fins SLVT: half the clock fins, little VDS taken from the clock FET"
sel_ck        = 48
sel_ck_model  = "nmos_lvt"
sel_ck_note   = "48 fins LVT: about 1 mA at vcm 0.45 V and 0.4 V clock"
sel_cc        = "20f"
sel_cc_note   = "20 fF against about 3 fF of gate: 0.87 of the clock reaches it"
sel_rb        = "20k"

# ---- cml2cmos
cc_n1, cc_p1  = 4, 8
cc_n1_note    = "4 fins SLVT: about 100 uA a side at the CML common mode"
cc_p1_note    = "8 fins: mirror level near mid-rail; o1 and o2 share it, so it cancels in the next stage"
cc_n2, cc_p2  = 4, 8
cc_2_note     = "Second stage compares o1 with o2, so the input common mode drops out"
cc_bn, cc_bp  = 4, 4
cc_b_note     = "Restores full swing"
cc_on, cc_op  = 8, 8
cc_o_note     = "8 fins: drives the pre-driver or demux8"

# ---- sstdrv, stages from input to pad: NMOS fins, PMOS fins, note
sst           = [(4, 6, "Pre-driver, taper about 4; PMOS-heavy so that the pad falls as fast as it rises"),
                 (18, 20, None),
                 (60, 88, None),
                 (230, 280, "Ron about 25 ohm: 50 ohm with the resistor at typical")]
sst_rs        = 25
sst_rs_note   = "25 ohm plus Ron makes the 50 ohm source"

# ---- txmux8, pairs are NMOS fins, PMOS fins
mx_phinv      = (2, 2)
mx_phinv_note = "2 fins: four latch clocks"
mx_tg         = (2, 2)
mx_fb         = (1, 1)
mx_linv       = (2, 2)
mx_latch_note = "Static latch, 1-2 fins: the data are quiet for six phases; feedback through a gate so no node floats"
mx_nand2      = (4, 4)
mx_nand2_note = "4 fins: two-stack, drives one NAND4 input"
mx_foot       = 4
mx_foot_note  = "4 fins: carries one path at a time"
mx_nand4      = (8, 4)
mx_nand4_note = "8 fins in the four-stack"
mx_nor2       = (6, 12)
mx_nor2_note  = "12 fins in the PMOS stack: drives the selector data gate"
