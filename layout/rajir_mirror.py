# Rajir output mirror layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, output_path

drawing = Drawing("rajir_mirror")
rect, vline, hline = drawing.box, drawing.vline, drawing.hline
via1, contact_head = drawing.via1, drawing.contact_head


def pmos(w, l, left, bottom):
    # Place a PMOS turned upright: gate across, strips at the bottom and top
    drawing.place(drawing.pcell("pmos", w=f"{w:g}u", l=f"{l:g}u", ng=1), left + w, bottom, rotation=1)


def pad(name, x1, y1, x2, y2):
    drawing.pin("Metal2", name, x1, y1, x2, y2)


# Rows: cascodes at the bottom, the unit row above, the well tie on top
CASCODE_Y = 1.3
ARRAY_Y = 3.9
UNIT_W = 2.0
UNIT_L = 4.0
UNIT_SPAN = UNIT_L + 0.68
TIE_Y = ARRAY_Y + UNIT_SPAN + 0.8

# Unit row: a dummy, four inputs, the output, four inputs, a dummy
# The wider gaps at the dummies hold the x contact, and its twin on the right keeps the row symmetric.
GAP = 0.6
END_GAP = 0.8
left_dummy = 1.0
unit_left = [left_dummy + UNIT_W + END_GAP + k * (UNIT_W + GAP) for k in range(9)]
right_dummy = unit_left[-1] + UNIT_W + END_GAP
OUTPUT = 4
centre = [left + UNIT_W / 2 for left in unit_left]
drain_y = ARRAY_Y + 0.15
source_y = ARRAY_Y + UNIT_SPAN - 0.15

# Place the units and dummies, all in one orientation
for left in [left_dummy] + unit_left + [right_dummy]:
    pmos(UNIT_W, UNIT_L, left, ARRAY_Y)

# Join the unit gates into one x sheet, contacted at its left end
gate_bottom = ARRAY_Y + 0.34
gate_top = gate_bottom + UNIT_L
X_CONTACT = unit_left[0] - 0.25
x_twin = unit_left[-1] + UNIT_W + 0.25
rect("GatPoly", X_CONTACT - 0.15, gate_bottom, x_twin + 0.15, gate_top)
X_GATE_Y = (gate_bottom + gate_top) / 2
contact_head(X_CONTACT, X_GATE_Y)
via1(X_CONTACT, X_GATE_Y)

# Tie each dummy's gate, drain and source to vdd on its outer side
for left, outer in ((left_dummy, left_dummy - 0.25), (right_dummy, right_dummy + UNIT_W + 0.25)):
    rect("GatPoly", outer - 0.15, gate_bottom, left + UNIT_W / 2, gate_top)
    contact_head(outer, X_GATE_Y)
    vline("Metal1", outer, drain_y - 0.08, source_y + 0.08, width=0.3)
    hline("Metal1", drain_y, min(outer, left), max(outer, left + UNIT_W), width=0.16)

# Place the cascodes under the inputs, MCIN whole and MCOUT to its right
MCIN_LEFT = 3.3
MCIN_W = 16.0
MCOUT_LEFT = MCIN_LEFT + MCIN_W + 0.6
MCOUT_W = 2.0
pmos(MCIN_W, 1.0, MCIN_LEFT, CASCODE_Y)
pmos(MCOUT_W, 1.0, MCOUT_LEFT, CASCODE_Y)
cascode_drain_y = CASCODE_Y + 0.15
cascode_source_y = CASCODE_Y + 1.53

# Join the cascode gates into one vbpc strip and take it to the bottom edge
VBPC_X = MCOUT_LEFT + MCOUT_W + 0.25
VBPC_Y = CASCODE_Y + 0.84
rect("GatPoly", MCIN_LEFT - 0.18, CASCODE_Y + 0.34, VBPC_X + 0.15, CASCODE_Y + 1.34)
contact_head(VBPC_X, VBPC_Y)
via1(VBPC_X, VBPC_Y)
vline("Metal2", VBPC_X, 0.0, VBPC_Y)
pad("vbpc", VBPC_X - 0.35, 0.0, VBPC_X + 0.35, 0.7)

# Run x down the left gap, through MCIN's drain, to the bottom edge
via1(X_CONTACT, cascode_drain_y)
vline("Metal2", X_CONTACT, 0.0, X_GATE_Y)
pad("x", X_CONTACT - 0.35, 0.0, X_CONTACT + 0.35, 0.7)

# Collect the input drains on an na track over MCIN, joined to its source strip
NA_Y = (3.25, 3.5)
inputs = [x for k, x in enumerate(centre) if k != OUTPUT]
rect("Metal1", inputs[0] - 0.15, NA_Y[0], inputs[-1] + 0.15, NA_Y[1])
for x in inputs:
    bottom = CASCODE_Y + 1.45 if x < MCIN_LEFT + MCIN_W - 0.15 else NA_Y[0]
    vline("Metal1", x, bottom, drain_y + 0.08, width=0.3)

# Take the output drain to MCOUT's source on Metal2 over the na track
nb_x = MCOUT_LEFT + MCOUT_W / 2
via1(centre[OUTPUT], drain_y)
hline("Metal2", drain_y, centre[OUTPUT] - 0.1, nb_x + 0.1)
vline("Metal2", nb_x, cascode_source_y - 0.1, drain_y)
via1(nb_x, cascode_source_y - 0.1)

# Run imir from MCOUT's drain along the bottom to the left edge
# The track stays 1 um below MCIN's drain strip, which is x, so that imir couples little into x.
IMIR_Y = 0.3
vline("Metal1", nb_x - 0.15, IMIR_Y - 0.1, cascode_drain_y + 0.08, width=0.3)
hline("Metal1", IMIR_Y, 0.2, nb_x)
vline("Metal1", 0.35, IMIR_Y - 0.1, 1.3, width=0.3)
via1(0.35, 1.3)
pad("imir", 0.0, 0.95, 0.7, 1.65)

# Place the well tie along the top and join the sources to it on one Metal1 sheet
tie_left = left_dummy - 0.4
tie_right = right_dummy + UNIT_W + 0.4
drawing.place(drawing.pcell("ntap1", w="1u", l=f"{tie_right - tie_left:g}u"), tie_right, TIE_Y, rotation=1)
rect("Metal1", tie_left, source_y - 0.08, tie_right, TIE_Y + 0.92)
for x in (2.0, tie_right - 1.5):
    via1(x, TIE_Y + 0.6)
    pad("vdd", x - 0.35, TIE_Y + 0.54, x + 0.35, TIE_Y + 1.24)

# Cover the devices with one well, and each row with one pSD
rect("NWell", tie_left - 0.24, CASCODE_Y - 0.31, tie_right + 0.24, TIE_Y + 1.24)
rect("pSD", left_dummy - 0.3, ARRAY_Y - 0.18, right_dummy + UNIT_W + 0.3, ARRAY_Y + UNIT_SPAN + 0.18)
rect("pSD", MCIN_LEFT - 0.3, CASCODE_Y - 0.18, MCOUT_LEFT + MCOUT_W + 0.3, CASCODE_Y + 1.86)

drawing.write(output_path("rajir_mirror"))
