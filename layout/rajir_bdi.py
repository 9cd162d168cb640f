# Rajir injection leaf layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, output_path

drawing = Drawing("rajir_bdi")
rect, vline, hline = drawing.box, drawing.vline, drawing.hline
via1, contact_head = drawing.via1, drawing.contact_head

WIDTH = 24.2
HEIGHT = 15.0


def mos(kind, w, l, x, y, ng=1):
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng), x, y)


def pad(name, x1, y1, x2, y2):
    drawing.pin("Metal2", name, x1, y1, x2, y2)


# Draw the substrate ties: one rail along the bottom, one between the stacks and the MI row
for y in (0.1, 5.2):
    drawing.place(drawing.pcell("ptap1", w="0.78u", l=f"{WIDTH - 0.6:g}u"), WIDTH - 0.3, y, rotation=1)
    rect("Metal1", 0.3, y + 0.05, WIDTH - 0.3, y + 0.7)
VSS_TOP = 0.8
MIDDLE_RAIL = (5.25, 5.9)

# Tie the two rails together at the right edge
vline("Metal1", WIDTH - 0.35, 0.5, 5.6)

# Draw the well tie along the top and one well over every PMOS
drawing.place(drawing.pcell("ntap1", w="1u", l=f"{WIDTH - 0.6:g}u"), WIDTH - 0.3, 13.7, rotation=1)
VDD_RAIL = (13.78, 14.62)
rect("Metal1", 0.3, VDD_RAIL[0], WIDTH - 0.3, VDD_RAIL[1])
rect("NWell", 0.06, 11.29, WIDTH - 0.06, 14.94)

# Place the stacks: four 0.5u/20u rows on one vbn poly sheet, S2, T2, S1, T1 from the bottom
# Each stack has one outer row, so both see the same array edge. The lower pair has its drains
# on the left and the upper pair on the right, so the series nodes t1 and s1 close on the left.
ARRAY_X = 1.6
ROWS = [1.6, 2.5, 3.4, 4.3]
for y in ROWS:
    mos("nmos", 0.5, 20, ARRAY_X, y)
left_strip = ARRAY_X + 0.15
right_strip = ARRAY_X + 20.53
centre = [y + 0.25 for y in ROWS]
rect("GatPoly", ARRAY_X + 0.34, 1.05, ARRAY_X + 20.34, ROWS[-1] + 0.68)

# Contact the sheet along its bottom edge and take vbn to the bottom edge
VBN_Y = 1.25
rect("Metal1", 2.3, VBN_Y - 0.13, 21.6, VBN_Y + 0.13)
x = 2.5
while x < 21.5:
    rect("Cont", x - 0.08, VBN_Y - 0.08, x + 0.08, VBN_Y + 0.08)
    x += 1.0
via1(12.0, VBN_Y)
vline("Metal2", 12.0, 0.0, VBN_Y + 0.1)
pad("vbn", 11.7, 0.0, 12.3, 0.6)

# Close s1 (S2 drain to S1 source) on Metal2 over the T2 strip
via1(left_strip, centre[0])
via1(left_strip, centre[2])
vline("Metal2", left_strip, centre[0], centre[2])

# Close t1 (T2 drain to T1 source) on a Metal1 loop outside the strips
jog = left_strip - 0.6
hline("Metal1", centre[1], jog - 0.1, left_strip + 0.08)
vline("Metal1", jog, centre[1] - 0.1, centre[3] + 0.1)
hline("Metal1", centre[3], jog - 0.1, left_strip + 0.08)

# Place the stack switches MNSS and MNTS beside the source ends, gates on aq above
SWITCH_X = 22.7
for y, row in ((1.7, 0), (2.6, 1)):
    mos("nmos", 0.3, 0.13, SWITCH_X, y)
    hline("Metal1", centre[row], right_strip - 0.08, SWITCH_X + 0.23, width=0.16)
vline("Metal1", SWITCH_X + 0.66, VSS_TOP - 0.1, 2.9, width=0.16)
switch_gate = SWITCH_X + 0.405
rect("GatPoly", switch_gate - 0.065, 2.1, switch_gate + 0.065, 3.3)
AQ_X = switch_gate
contact_head(AQ_X, 3.35)
via1(AQ_X, 3.35)

# Place MI as four 4u fingers with MR the fifth, and a 4u/1u dummy at each end
# The strips from the left are in, xi, in, xi, in, rd.
ROW_C = 6.6
FINGER = 4
MI_X = 2.6
mos("nmos", 5 * FINGER, 1, MI_X, ROW_C, ng=5)
mi_strip = [MI_X + 0.15 + 1.38 * k for k in range(6)]
mi_gate = [MI_X + 0.84 + 1.38 * k for k in range(5)]
dummies = (0.6, 10.12)
for x in dummies:
    mos("nmos", FINGER, 1, x, ROW_C)

# Strap the MI and MR gates below the row and take out to the left edge
OUT_Y = 6.27
rect("GatPoly", mi_gate[0] - 0.5, OUT_Y - 0.15, mi_gate[-1] + 0.5, ROW_C - 0.18)
for x in mi_gate:
    rect("Cont", x - 0.08, OUT_Y - 0.08, x + 0.08, OUT_Y + 0.08)
rect("Metal1", mi_gate[0] - 0.24, OUT_Y - 0.13, mi_gate[-1] + 0.24, OUT_Y + 0.13)
via1(mi_gate[0], OUT_Y)
hline("Metal2", OUT_Y, 0.0, mi_gate[0])
pad("out", 0.0, 5.77, 0.6, OUT_Y + 0.1)

# Tie the dummies' gates and strips to the middle rail
for x in dummies:
    gate = x + 0.84
    rect("GatPoly", x + 0.34, OUT_Y - 0.15, x + 1.34, ROW_C - 0.18)
    contact_head(gate, OUT_Y)
    vline("Metal1", gate, MIDDLE_RAIL[1] - 0.1, OUT_Y, width=0.26)
    for strip in (x + 0.15, x + 1.53):
        vline("Metal1", strip, MIDDLE_RAIL[1] - 0.1, ROW_C + 0.5, width=0.16)

# Join the in strips on one track, up from S1's drain and out to the left edge
IN_Y = 6.85
for x in mi_strip[0:5:2]:
    via1(x, IN_Y)
hline("Metal2", IN_Y, 0.0, mi_strip[4] + 0.145)
pad("in", 0.0, 6.58, 0.6, 7.18)
via1(right_strip, centre[2])
hline("Metal2", centre[2], mi_strip[4] - 0.1, right_strip + 0.1)
vline("Metal2", mi_strip[4], centre[2], IN_Y)

# Join the xi strips on the track above
XI_Y = 10.35
for x in (mi_strip[1], mi_strip[3]):
    via1(x, XI_Y)

# Place the PMOS row: MIS, the MPA/MPC copy as ABBA, MPS, then the logic
ROW_D = 11.6
MIS_X = 0.6
mos("pmos", 2, 0.13, MIS_X, ROW_D, ng=2)
mis_strip = [MIS_X + 0.15 + 0.51 * k for k in range(3)]
COPY_X = 2.9
mos("pmos", 4, 2, COPY_X, ROW_D, ng=4)
copy_strip = [COPY_X + 0.15 + 2.38 * k for k in range(5)]
copy_gate = [COPY_X + 0.34 + 2.38 * k for k in range(4)]

# Join xi on MIS's middle strip, and x on both outer strips over the top
via1(mis_strip[1], 11.85)
vline("Metal2", mis_strip[1], XI_Y, 11.85)
hline("Metal2", XI_Y, mis_strip[1] - 0.1, mi_strip[3] + 0.145)
for x in (mis_strip[0], mis_strip[2]):
    vline("Metal1", x, ROW_D + 0.5, 13.0, width=0.16)
hline("Metal1", 12.9, mis_strip[0] - 0.08, mis_strip[2] + 0.08)
via1(mis_strip[0], 12.35)
hline("Metal2", 12.35, 0.0, mis_strip[0])
pad("x", 0.0, 12.05, 0.6, 12.65)

# Strap the MIS gates below and contact aq on the right
MIS_GATE_Y = 11.25
rect("GatPoly", MIS_X + 0.34, MIS_GATE_Y - 0.15, 2.4, ROW_D - 0.18)
contact_head(2.25, MIS_GATE_Y)
via1(2.25, MIS_GATE_Y)

# Strap every copy gate to rd below the row; the strips are rd, ps, trip, ps, rd
STRAP_Y = 11.25
rect("GatPoly", copy_gate[0], STRAP_Y - 0.15, copy_gate[-1] + 2, ROW_D - 0.18)
for x in copy_gate:
    rect("Cont", x + 0.92, STRAP_Y - 0.08, x + 1.08, STRAP_Y + 0.08)
rect("Metal1", copy_strip[0] - 0.08, STRAP_Y - 0.13, copy_strip[4] + 0.08, STRAP_Y + 0.13)
for x in (copy_strip[0], copy_strip[4]):
    vline("Metal1", x, STRAP_Y, ROW_D + 0.5, width=0.16)

# Bring rd up from MR's drain to the strap
vline("Metal1", mi_strip[5], ROW_C + 0.5, STRAP_Y, width=0.16)

# Place MPS over MNTP on one aqb gate
MPS_X = 13.2
mos("pmos", 1, 0.13, MPS_X, ROW_D)
mos("nmos", 0.15, 0.13, MPS_X - 0.03, ROW_C)
column_gate = MPS_X + 0.405
rect("GatPoly", column_gate - 0.065, ROW_C + 0.4, column_gate + 0.065, ROW_D - 0.1)
vline("Metal1", MPS_X + 0.15, ROW_D + 0.5, VDD_RAIL[0] + 0.1, width=0.16)
vline("Metal1", MPS_X + 0.12, MIDDLE_RAIL[1] - 0.1, ROW_C + 0.2, width=0.16)

# Join ps: MPS drain and the copy pair's two source strips
PS_Y = 12.35
for x in (copy_strip[1], copy_strip[3], MPS_X + 0.66):
    via1(x, PS_Y)
hline("Metal2", PS_Y, copy_strip[1] - 0.1, MPS_X + 0.76)

# Place the logic columns, PMOS over NMOS on one gate: MPA2/MNA2, MPA1/MNA1, MPQ/MNQ
# MPA1/MNA1 has its drain on the left, next to the MPA2 column it drives.
TRIP_Y = 10.2
AQ_Y = 10.62
INPUT_Y = 11.12
columns = {"aq": 14.6, "aqb": 15.9, "acq": 17.2}
for x0 in columns.values():
    mos("pmos", 0.3, 0.13, x0, ROW_D)
    mos("nmos", 0.15, 0.13, x0 - 0.03, ROW_C)
    rect("GatPoly", x0 + 0.34, ROW_C + 0.4, x0 + 0.47, ROW_D - 0.1)

# Run the sources to the rails and join each column's drains
for name, x0 in columns.items():
    source, drain = (x0 + 0.66, x0 + 0.15) if name == "aqb" else (x0 + 0.15, x0 + 0.66)
    shift = 0.03 if name == "aqb" else -0.03
    vline("Metal1", source, ROW_D + 0.2, VDD_RAIL[0] + 0.1, width=0.16)
    vline("Metal1", source + shift, MIDDLE_RAIL[1] - 0.1, ROW_C + 0.2, width=0.16)
    vline("Metal1", drain + 0.015, ROW_C + 0.02, ROW_D + 0.3, width=0.19)

# Drive aqb into MPA2/MNA2 and the MPS/MNTP column over one track
aq_x0, aqb_x0, acq_x0 = columns["aq"], columns["aqb"], columns["acq"]
contact_head(aq_x0 + 0.15, INPUT_Y)
rect("GatPoly", aq_x0 + 0.15, INPUT_Y - 0.15, aq_x0 + 0.47, INPUT_Y + 0.15)
via1(aq_x0 + 0.15, INPUT_Y)
contact_head(column_gate, INPUT_Y)
via1(column_gate, INPUT_Y)
via1(aqb_x0 + 0.15, 11.85)
for x in (column_gate, aq_x0 + 0.15):
    vline("Metal2", x, INPUT_Y, 11.85)
hline("Metal2", 11.85, column_gate - 0.1, aqb_x0 + 0.25)

# Take acq_en from the top edge to MPA1/MNA1, over its source column
contact_head(aqb_x0 + 0.66, INPUT_Y)
rect("GatPoly", aqb_x0 + 0.34, INPUT_Y - 0.15, aqb_x0 + 0.66, INPUT_Y + 0.15)
via1(aqb_x0 + 0.66, INPUT_Y)
vline("Metal2", aqb_x0 + 0.66, INPUT_Y, HEIGHT)
pad("acq_en", aqb_x0 + 0.36, HEIGHT - 0.6, aqb_x0 + 0.96, HEIGHT)

# Send aq right and down to the stack switches, and along the top to MIS
via1(aq_x0 + 0.675, AQ_Y)
hline("Metal2", AQ_Y, aq_x0 + 0.575, AQ_X + 0.1)
vline("Metal2", AQ_X, 3.35, AQ_Y)
vline("Metal1", aq_x0 + 0.66, ROW_D + 0.3, 13.3, width=0.16)
via1(aq_x0 + 0.66, 13.15)
hline("Metal2", 13.15, 2.15, aq_x0 + 0.76)
vline("Metal2", 2.25, MIS_GATE_Y, 13.15)

# Place the reader MPR over MNR
READER_X = 18.6
mos("pmos", 0.6, 0.13, READER_X, ROW_D)
mos("nmos", 0.15, 1, READER_X - 0.03, ROW_C)
rect("GatPoly", READER_X + 0.34, ROW_C + 0.4, READER_X + 0.47, ROW_D - 0.1)
vline("Metal1", READER_X + 0.15, ROW_D + 0.5, VDD_RAIL[0] + 0.1, width=0.16)
vline("Metal1", READER_X + 0.12, MIDDLE_RAIL[1] - 0.1, ROW_C + 0.2, width=0.16)
reader_drain = READER_X + 1.56
vline("Metal1", reader_drain, ROW_C + 0.02, 11.3, width=0.16)
vline("Metal1", READER_X + 0.66, 11.1, ROW_D + 0.5, width=0.16)

# Feed acqb into MPQ/MNQ through a head right of its drain
rect("GatPoly", acq_x0 + 0.34, INPUT_Y - 0.15, acq_x0 + 1.25, INPUT_Y + 0.15)
contact_head(acq_x0 + 1.1, INPUT_Y)
hline("Metal1", 11.2, acq_x0 + 0.97, reader_drain + 0.08)

# Take acq to the top edge
via1(acq_x0 + 0.675, 12.35)
vline("Metal1", acq_x0 + 0.675, ROW_D + 0.3, 12.5, width=0.19)
vline("Metal2", acq_x0 + 0.675, 12.35, HEIGHT)
pad("acq", acq_x0 + 0.375, HEIGHT - 0.6, acq_x0 + 0.975, HEIGHT)

# Join trip: T1 drain, the reader gate, MNTP drain and the copy's middle strip
via1(right_strip, centre[3])
vline("Metal2", right_strip, centre[3], TRIP_Y)
hline("Metal2", TRIP_Y, 12.8, right_strip + 0.1)

# Land the reader's head on MNR's long gate, clear of its source strip
trip_head = READER_X + 0.5
contact_head(trip_head, TRIP_Y)
rect("GatPoly", trip_head - 0.15, ROW_C + 0.4, trip_head + 0.15, TRIP_Y)
via1(trip_head, TRIP_Y)

# Drop to MNTP's drain and climb to the copy's middle strip
via1(MPS_X + 0.69, 6.75)
vline("Metal2", MPS_X + 0.69, 6.75, TRIP_Y)
vline("Metal2", 12.9, TRIP_Y, 11.85)
via1(copy_strip[2], 11.85)
hline("Metal2", 11.85, copy_strip[2] - 0.1, 13.0)

# Cover the PMOS row with one pSD
rect("pSD", 0.42, 11.3, 19.59, 12.9)

# Put supply pads on the rails
for x in (3.0, 8.0, 20.0):
    via1(x, 0.45)
    pad("vss", x - 0.3, 0.0, x + 0.3, 0.6)
for x in (4.0, 9.0, 21.0):
    via1(x, 14.45)
    pad("vdd", x - 0.3, HEIGHT - 0.6, x + 0.3, HEIGHT)

drawing.write(output_path("rajir_bdi"))
