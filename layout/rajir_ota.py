# Rajir feedback OTA layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, output_path

drawing = Drawing("rajir_ota")
rect, vline, hline = drawing.box, drawing.vline, drawing.hline
via1, contact_head = drawing.via1, drawing.contact_head

WIDTH = 29.4
HEIGHT = 12.4


def mos(kind, w, l, x, y, ng=1):
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y)


def pad(name, x1, y1, x2, y2):
    drawing.pin("Metal2", name, x1, y1, x2, y2)


# Draw the substrate ties: a rail along the bottom and one over the load row
for y, height in ((0.1, 0.78), (2.3, 0.6)):
    drawing.place(drawing.pcell("ptap1", w=f"{height:g}u", l=f"{WIDTH - 0.6:g}u"), WIDTH - 0.3, y, rotation=1)
    rect("Metal1", 0.3, y + 0.05, WIDTH - 0.3, y + height - 0.05)
VSS_TOP = 0.83
MIDDLE_RAIL = (2.35, 2.85)
for x in (23.0, 28.6):
    vline("Metal1", x, 0.5, 2.6)

# Place the loads M3 and M4 in one row, drains on the left, a 1u dummy at each end
ROW_L = 1.6
M3_X, M4_X = 2.54, 11.58
load_dummies = (0.5, 20.62)
for x in (M3_X, M4_X):
    mos("nmos", 0.2, 8, x, ROW_L)
for x in load_dummies:
    mos("nmos", 0.2, 1, x, ROW_L)

# Strap both load gates below the row on d2
STRAP_Y = 1.15
rect("GatPoly", M3_X + 0.37, STRAP_Y - 0.15, M4_X + 8.37, ROW_L - 0.13)
rect("Cont", M3_X + 0.58, STRAP_Y - 0.08, M3_X + 0.74, STRAP_Y + 0.08)
rect("Metal1", M3_X + 0.07, STRAP_Y - 0.13, M3_X + 0.79, STRAP_Y + 0.13)
vline("Metal1", M3_X + 0.15, STRAP_Y, ROW_L + 0.1, width=0.16)

# Tie the load sources and the dummies to the bottom rail
for x in (M3_X + 8.59, M4_X + 8.59):
    vline("Metal1", x, VSS_TOP - 0.1, ROW_L + 0.1, width=0.16)
for x in load_dummies:
    rect("GatPoly", x + 0.37, STRAP_Y - 0.15, x + 1.37, ROW_L - 0.13)
    contact_head(x + 0.87, STRAP_Y)
    vline("Metal1", x + 0.87, VSS_TOP - 0.1, STRAP_Y, width=0.26)
    for strip in (x + 0.15, x + 1.59):
        vline("Metal1", strip, VSS_TOP - 0.1, ROW_L + 0.1, width=0.16)

# Place the tail well: M2 and M1 side by side, a dummy at each end, the tie above them
# Each input device stays one 1u finger, since two 0.5u fingers lost 1.6 dB of gain at
# fast_hot. The dummies are tied to tail, their well's net: on vdd their junctions would be
# forward biased by MPT's drop.
# The tie runs along the top of the well, not at its left end, since the 1 um pair leaves no
# room there: the well must stay 1.8 um (NW.b1) from the vdd well of the bias block.
ROW_P = 3.8
PAIR_PITCH = 1.98
pair_x = {name: 0.5 + PAIR_PITCH * k for k, name in enumerate(("dummy_left", "m2", "m1", "dummy_right"))}
for x in pair_x.values():
    mos("pmos", 1, 1, x, ROW_P)
m2_x, m1_x = pair_x["m2"], pair_x["m1"]
pair_end = pair_x["dummy_right"] + 1.68
TIE_Y = 5.7
drawing.place(drawing.pcell("ntap1", w="1u", l=f"{pair_end - 0.5:g}u"), pair_end, TIE_Y, rotation=1)
rect("NWell", 0.19, ROW_P - 0.31, pair_end + 0.31, TIE_Y + 1.24)
rect("pSD", 0.32, ROW_P - 0.3, pair_end + 0.18, ROW_P + 1.3)

# Contact hold above M2's gate and take it to the left edge
HOLD_Y = 5.3
hold_x = m2_x + 0.84
rect("GatPoly", hold_x - 0.15, ROW_P + 1.1, hold_x + 0.15, HOLD_Y)
contact_head(hold_x, HOLD_Y)
via1(hold_x, HOLD_Y)
hline("Metal2", HOLD_Y, 0.0, hold_x)
pad("hold", 0.0, HOLD_Y - 0.3, 0.6, HOLD_Y + 0.3)

# Contact in below M1's gate and take it along Metal1 to the left edge
IN_Y = 3.3
in_x = m1_x + 0.84
rect("GatPoly", in_x - 0.15, IN_Y, in_x + 0.15, ROW_P - 0.1)
contact_head(in_x, IN_Y)
hline("Metal1", IN_Y, 0.15, in_x + 0.13, width=0.26)
via1(0.3, IN_Y)
pad("in", 0.0, IN_Y - 0.3, 0.6, IN_Y + 0.3)

# Join d2: M2's drain down to M3's drain and the load strap
via1(m2_x + 1.53, 4.0)
vline("Metal2", m2_x + 1.53, 1.75, 4.0)
via1(M3_X + 0.15, 1.75)
hline("Metal2", 1.75, M3_X + 0.05, m2_x + 1.63)

# Join tail on one Metal1 line along the tie: sources, dummies and MPT's drain
TAIL_Y = 5.8
hline("Metal1", TAIL_Y, 0.58, 11.63)
for x in (m2_x, m1_x):
    vline("Metal1", x + 0.15, ROW_P + 0.9, TAIL_Y, width=0.16)
for x in (pair_x["dummy_left"], pair_x["dummy_right"]):
    rect("GatPoly", x + 0.69, ROW_P + 1.1, x + 0.99, HOLD_Y)
    contact_head(x + 0.84, HOLD_Y)
    vline("Metal1", x + 0.84, HOLD_Y, TAIL_Y, width=0.26)
    for strip in (x + 0.15, x + 1.53):
        vline("Metal1", strip, ROW_P + 0.9, TAIL_Y, width=0.16)

# Take out from M1's drain to the left edge, M4's drain and CC
# Its track runs 1.7 um above hold's, which keeps their coupling to 0.14 fF.
OUT_Y = 7.0
via1(m1_x + 1.53, 4.55)
vline("Metal2", m1_x + 1.53, 4.55, OUT_Y)
hline("Metal2", OUT_Y, 0.0, 9.4)
pad("out", 0.0, OUT_Y - 0.3, 0.6, OUT_Y + 0.3)
vline("Metal2", 9.3, 1.75, OUT_Y)
via1(M4_X + 0.15, 1.75)
hline("Metal2", 1.75, 9.2, 28.1)
vline("Metal2", 28.0, 1.65, 2.6)

# Place the bias row: MNB and MNBS under MPT/MPB (one finger each) and MPBU
ROW_N = 3.8
ROW_V = 5.8
MNB_X = 11.8
MIRROR_X = 11.4
BIAS_X = 14.7
mos("nmos", 1, 2, MNB_X, ROW_N)
mos("pmos", 4, 1, MIRROR_X, ROW_V, ng=2)
mos("nmos", 0.3, 0.13, BIAS_X, ROW_N)
mos("pmos", 0.3, 0.13, BIAS_X, ROW_V)
mirror_strip = [MIRROR_X + 0.15 + 1.38 * k for k in range(3)]
mirror_gate = [MIRROR_X + 0.84 + 1.38 * k for k in range(2)]

# Drop MPT's drain to the tail line
vline("Metal1", mirror_strip[0], TAIL_Y - 0.1, ROW_V + 0.1, width=0.16)

# Join pb: MNB drain, the MPT/MPB gate strap, MPB drain and MPBU drain
PB_Y = 5.47
rect("GatPoly", mirror_gate[0] - 0.5, PB_Y - 0.15, mirror_gate[1] + 0.5, ROW_V - 0.18)
for x in mirror_gate:
    rect("Cont", x - 0.08, PB_Y - 0.08, x + 0.08, PB_Y + 0.08)
hline("Metal1", PB_Y, MNB_X + 0.07, mirror_strip[2] + 0.08, width=0.26)
vline("Metal1", MNB_X + 0.15, ROW_N + 0.5, PB_Y, width=0.16)
vline("Metal1", mirror_strip[2], PB_Y, ROW_V + 0.1, width=0.16)
hline("Metal1", ROW_V + 0.15, mirror_strip[2] - 0.08, BIAS_X + 0.23, width=0.16)

# Join nb: MNB source to MNBS drain
hline("Metal1", ROW_N + 0.15, MNB_X + 2.45, BIAS_X + 0.23, width=0.16)

# Bring vbn from the top edge to MNB's gate, contacted below the device
VBN_X = MNB_X + 1.34
rect("GatPoly", VBN_X - 0.15, 3.15, VBN_X + 0.15, ROW_N - 0.18)
contact_head(VBN_X, 3.3)
via1(VBN_X, 3.3)
vline("Metal2", VBN_X, 3.3, HEIGHT)
pad("vbn", VBN_X - 0.3, HEIGHT - 0.6, VBN_X + 0.3, HEIGHT)

# Place the enable columns, PMOS over NMOS on one gate, then MNO
# MPE2/MNE2 has its drain on the left, next to the column it drives.
INPUT_Y = 4.6
E2_X, E1_X, MNO_X = 15.9, 17.1, 18.3
for x0 in (E2_X, E1_X):
    mos("pmos", 0.3, 0.13, x0, ROW_V)
    mos("nmos", 0.15, 0.13, x0 - 0.03, ROW_N)
    rect("GatPoly", x0 + 0.34, ROW_N + 0.4, x0 + 0.47, ROW_V - 0.1)
mos("nmos", 0.3, 0.13, MNO_X, ROW_N)
rect("GatPoly", BIAS_X + 0.34, ROW_N + 0.4, BIAS_X + 0.47, ROW_V - 0.1)

# Run the sources to the rails
for x in (BIAS_X + 0.66, E2_X + 0.66, E1_X + 0.15):
    vline("Metal1", x, ROW_V + 0.2, 8.78, width=0.16)
for x in (BIAS_X + 0.66, E2_X + 0.69, E1_X + 0.12, MNO_X + 0.15):
    vline("Metal1", x, MIDDLE_RAIL[1] - 0.1, ROW_N + 0.2, width=0.16)
vline("Metal1", mirror_strip[1], ROW_V + 1.9, 8.78, width=0.16)

# Join each column's drains: en, then enb
vline("Metal1", E2_X + 0.135, ROW_N + 0.02, ROW_V + 0.3, width=0.19)
vline("Metal1", E1_X + 0.675, ROW_N + 0.02, ROW_V + 0.3, width=0.19)

# Feed en into MPBU/MNBS over their source column
contact_head(BIAS_X + 0.66, INPUT_Y)
rect("GatPoly", BIAS_X + 0.34, INPUT_Y - 0.15, BIAS_X + 0.66, INPUT_Y + 0.15)
hline("Metal1", INPUT_Y, BIAS_X + 0.53, E2_X + 0.23)

# Feed enb into MPE2/MNE2 and MNO on one line
contact_head(E2_X + 0.66, INPUT_Y)
rect("GatPoly", E2_X + 0.34, INPUT_Y - 0.15, E2_X + 0.66, INPUT_Y + 0.15)
mno_gate = MNO_X + 0.405
contact_head(mno_gate, INPUT_Y)
rect("GatPoly", mno_gate - 0.065, ROW_N + 0.4, mno_gate + 0.065, INPUT_Y)
hline("Metal1", INPUT_Y, E2_X + 0.53, mno_gate + 0.13)

# Bring ota_en from the top edge into MPE1/MNE1
EN_IN_Y = 5.15
contact_head(E1_X + 0.15, EN_IN_Y)
rect("GatPoly", E1_X + 0.15, EN_IN_Y - 0.15, E1_X + 0.47, EN_IN_Y + 0.15)
via1(E1_X + 0.15, EN_IN_Y)
vline("Metal2", E1_X + 0.15, EN_IN_Y, HEIGHT)
pad("ota_en", E1_X - 0.15, HEIGHT - 0.6, E1_X + 0.45, HEIGHT)

# Drop MNO's drain to the out track
via1(MNO_X + 0.66, ROW_N + 0.15)
vline("Metal2", MNO_X + 0.66, 1.75, ROW_N + 0.15)

# Draw the well tie over the bias block, one well and one pSD
drawing.place(drawing.pcell("ntap1", w="1u", l=f"{WIDTH - 0.3 - MIRROR_X:g}u"), WIDTH - 0.3, 8.7, rotation=1)
rect("Metal1", MIRROR_X, 8.78, WIDTH - 0.3, 9.62)
rect("NWell", MIRROR_X - 0.31, ROW_V - 0.31, WIDTH - 0.06, 9.94)
rect("pSD", MIRROR_X - 0.18, ROW_V - 0.3, E1_X + 0.99, ROW_V + 2.3)

# Place CC over the right end, bottom plate to out
# The top plate goes to vss: its TopMetal1 sits beside the hold's CB plates, and on vss
# it shields hold from out, which swings as each slot's loop takes over.
drawing.place(drawing.pcell("cmim", w="10u", l="10u"), WIDTH - 10.6, 1.8)
drawing.via(28.0, 2.6, "Metal2", "Metal5", columns=2, rows=2)

# Bring the top plate out to a Metal5 island below the bottom plate, then to the vss rail
# Keep the island 0.25 um from the plate, since Mn.e asks 0.24 um beside a wide line
rect("TopMetal1", 20.15, 0.0, 21.79, 3.0)
rect("TopVia1", 20.92, 0.43, 21.34, 0.85)
rect("Metal5", 20.1, 0.28, 21.55, 0.95)
drawing.via(20.5, 0.615, "Metal2", "Metal5", columns=2, rows=2)
rect("Via1", 20.405, 0.405, 20.595, 0.595)

# Put supply pads on the rails
for x in (3.0, 9.0, 15.0):
    via1(x, 0.45)
    pad("vss", x - 0.3, 0.0, x + 0.3, 0.6)
for x in (11.9, 15.5):
    via1(x, 9.2)
    vline("Metal2", x, 9.2, HEIGHT)
    pad("vdd", x - 0.3, HEIGHT - 0.6, x + 0.3, HEIGHT)

drawing.write(output_path("rajir_ota"))
