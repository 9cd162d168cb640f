# Rajir IB source layout

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import pya

from draw import Drawing, output_path

drawing = Drawing("rajir_ibsrc")

WIDTH = 29.4
HEIGHT = 48.0
PITCH = 0.68


# Draw shapes and contacts

def box(layer, x1, y1, x2, y2):
    drawing.box(layer, x1, y1, x2, y2)


def m1(x1, y1, x2, y2):
    box("Metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    box("Metal2", x1, y1, x2, y2)


def poly(x1, y1, x2, y2):
    box("GatPoly", x1, y1, x2, y2)


def via1(x, y):
    drawing.via(x, y, "Metal1", "Metal2")


def poly_contact(x, y):
    # Poly pad with its Metal1 landing grown to the minimum island area
    drawing.via(x, y, "GatPoly", "Metal1")
    m1(x - 0.15, y - 0.15, x + 0.15, y + 0.15)


def m2_line(x, y1, y2):
    m2(x - 0.14, min(y1, y2) - 0.1, x + 0.14, max(y1, y2) + 0.1)


def m2_track(x1, x2, y):
    m2(min(x1, x2) - 0.14, y - 0.1, max(x1, x2) + 0.14, y + 0.1)


def m1_track(x1, x2, y):
    m1(min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def jump(x, y1, y2):
    # Metal2 hop between two Metal1 points on one column
    via1(x, y1)
    via1(x, y2)
    m2_line(x, y1, y2)


class Rotated:
    """MOS placed with its fingers along x, stacked upwards from (x, y)."""

    def __init__(self, w, l, ng, x, y, kind="pmos"):
        self.finger = w / ng
        self.l, self.ng = l, ng
        self.pitch = l + 0.38
        self.x, self.y = x, y
        self.length = ng * self.pitch + 0.3
        cell = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        drawing.place(cell, x + self.finger, y, rotation=1)

    def strip(self, index):
        # Centre line of a source or drain strip
        return self.y + 0.15 + index * self.pitch

    def gate(self, index):
        bottom = self.y + 0.34 + index * self.pitch
        return bottom, bottom + self.l

    def gate_centre(self, index):
        bottom, top = self.gate(index)
        return (bottom + top) / 2

    @property
    def top(self):
        return self.y + self.length


class Upright:
    """MOS placed as the PCell draws it, fingers along y, from (x, y)."""

    def __init__(self, w, l, x, y, kind="pmos", ng=1):
        self.w, self.l, self.ng = w, l, ng
        self.pitch = l + 0.38
        self.x, self.y = x, y
        self.right = x + ng * self.pitch + 0.3
        self.top = y + w / ng
        cell = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        drawing.place(cell, x, y)

    def strip(self, index=0):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index=0):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.l

    def gate_centre(self, index=0):
        left, right = self.gate(index)
        return (left + right) / 2


# Section logic at the bottom left, lifted over the enable tracks
LOGIC_Y = 2.2
ROW_A_N, ROW_A_P, ROW_A_PAD = 1.1 + LOGIC_Y, 2.6 + LOGIC_Y, 1.95 + LOGIC_Y
ROW_B_P, ROW_B_N, ROW_B_PAD = 4.3 + LOGIC_Y, 6.25 + LOGIC_Y, 5.45 + LOGIC_Y
VSS_RAIL_A = (0.3 + LOGIC_Y, 0.7 + LOGIC_Y)
VDD_RAIL_LOGIC = (3.35 + LOGIC_Y, 3.85 + LOGIC_Y)
VSS_RAIL_B = (6.9 + LOGIC_Y, 7.3 + LOGIC_Y)
OFF_BUS = (5.8 + LOGIC_Y, 6.0 + LOGIC_Y)
OUTPUT_VIA_Y = 2.6 + LOGIC_Y
LOGIC_RIGHT = 12.0
VSS_X = 0.2
ON_X = 1.94

# Lay the rails and ties
substrate_tie = drawing.pcell("ptap1", w="11u", l="0.3u")
drawing.place(substrate_tie, 0.5, VSS_RAIL_A[0] + 0.05)
drawing.place(substrate_tie, 0.5, VSS_RAIL_B[0] + 0.05)
logic_well_tie = drawing.pcell("ntap1", w="11u", l="0.6u")
drawing.place(logic_well_tie, 0.5, VDD_RAIL_LOGIC[0] - 0.05)
box("NWell", 0.26, ROW_A_P - 0.31, LOGIC_RIGHT + 0.24, ROW_B_P + 0.6 + 0.31)
# Cover each PMOS row with one implant, since its columns sit closer than pSD.b allows
box("pSD", 0.46, ROW_A_P - 0.3, 11.44, ROW_A_P + 0.6)
box("pSD", 1.08, ROW_B_P - 0.3, LOGIC_RIGHT, ROW_B_P + 0.9)
m1(0.05, VSS_RAIL_A[0], LOGIC_RIGHT, VSS_RAIL_A[1])
m1(0.05, VSS_RAIL_B[0], LOGIC_RIGHT, VSS_RAIL_B[1])
m1(0.5, VDD_RAIL_LOGIC[0], LOGIC_RIGHT, VDD_RAIL_LOGIC[1])
via1(VSS_X, sum(VSS_RAIL_A) / 2)
via1(VSS_X, sum(VSS_RAIL_B) / 2)
m2_line(VSS_X, sum(VSS_RAIL_A) / 2, sum(VSS_RAIL_B) / 2)


def logic_column(x, p_width, n_y, p_y, pad_y, flipped=False):
    # Place an inverter, its gate padded on the left
    Upright(0.15, 0.13, x - 0.435, n_y, kind="nmos")
    Upright(p_width, 0.13, x - 0.405, p_y)
    low, high = (n_y + 0.405, p_y - 0.18) if not flipped else (p_y + p_width + 0.18, n_y - 0.105)
    poly(x - 0.065, low, x + 0.065, high)
    poly(x - 0.5, pad_y - 0.15, x + 0.065, pad_y + 0.15)
    poly_contact(x - 0.35, pad_y)


# Build row A: ibsec, enb, en
row_a = [1.05 + 1.4 * i for i in range(8)]
for index, x in enumerate(row_a):
    logic_column(x, 0.3, ROW_A_N, ROW_A_P, ROW_A_PAD)
    m1(x - 0.365, VSS_RAIL_A[1] - 0.1, x - 0.205, ROW_A_N + 0.28)
    m1(x - 0.335, ROW_A_P, x - 0.175, VDD_RAIL_LOGIC[0] + 0.1)
    m1(x + 0.175, ROW_A_N + 0.02, x + 0.365, ROW_A_P + 0.3)
    via1(x + 0.27, OUTPUT_VIA_Y)
    if index % 2 == 0:
        m1(x + 0.3, ROW_A_PAD - 0.1, row_a[index + 1] - 0.35, ROW_A_PAD + 0.1)
        via1(x - 0.35, ROW_A_PAD)
        m2_line(x - 0.35, 0.3, ROW_A_PAD)

# Build row B: NOR, then on
nor = [row_a[2 * k + 1] + 0.62 for k in range(4)]
on_x = nor[0] - 1.4
for k, x in enumerate(nor):
    logic_column(x, 0.6, ROW_B_N, ROW_B_P, ROW_B_PAD, flipped=True)
    m2_line(x - 0.35, OUTPUT_VIA_Y, ROW_B_PAD)
    via1(x - 0.35, ROW_B_PAD)
    m1(x - 0.365, ROW_B_N + 0.2, x - 0.205, VSS_RAIL_B[0] + 0.1)
    m1(x + 0.205, OFF_BUS[0], x + 0.365, ROW_B_N + 0.28)
    if k == 0:
        m1(x - 0.335, VDD_RAIL_LOGIC[1] - 0.1, x - 0.175, ROW_B_P + 0.6)
    if k < 3:
        m1(x + 0.175, ROW_B_P + 0.2, nor[k + 1] - 0.175, ROW_B_P + 0.4)
    else:
        m1(x + 0.175, ROW_B_P + 0.5, x + 0.335, OFF_BUS[1])
logic_column(on_x, 0.3, ROW_B_N, ROW_B_P, ROW_B_PAD, flipped=True)
m1(on_x - 0.5, OFF_BUS[0], nor[3] + 0.365, OFF_BUS[1])
m1(on_x - 0.5, ROW_B_PAD, on_x - 0.2, OFF_BUS[1])
m1(on_x - 0.335, VDD_RAIL_LOGIC[1] - 0.1, on_x - 0.175, ROW_B_P + 0.3)
m1(on_x - 0.365, ROW_B_N + 0.2, on_x - 0.205, VSS_RAIL_B[0] + 0.1)
for y in (ROW_B_P + 0.15, ROW_B_N + 0.15):
    via1(ON_X, y)
    m1(ON_X - 0.15, y - 0.15, ON_X + 0.15, y + 0.15)

# Run the enables and on under the logic, each on its own track
ENB_X = [row_a[2 * k] + 0.27 for k in range(4)]
TRACK_Y = {"on": 0.5, "enb0": 2.1, "enb1": 1.7, "enb2": 1.3, "enb3": 0.9}
for name, x in (("enb0", ENB_X[0]), ("enb1", ENB_X[1]), ("enb2", ENB_X[2]), ("enb3", ENB_X[3])):
    m2_line(x, OUTPUT_VIA_Y, TRACK_Y[name])
    via1(x, TRACK_Y[name])
m2_line(ON_X, ROW_B_N + 0.15, TRACK_Y["on"])
via1(ON_X, TRACK_Y["on"])


# Stack the PMOS pairs in the left column, cascodes at the bottom:
# cascodes, dummy, MPLEG, MPREF, well tie, MPREF, MPLEG, dummy.
# MPREF and MPLEG share a common centroid about the middle tie.
STACK_LEFT = 0.6
STACK_FINGER = 9.1
STACK_RIGHT = STACK_LEFT + STACK_FINGER
STACK_BOTTOM = 10.2
GAP = 0.3
L_REF, L_LEG = 2.2, 2.95
W_HALF = 2 * STACK_FINGER

y = STACK_BOTTOM + 0.26
stack_tap_low = (y, y + 1.0)
y += 1.4
cascode_ref = Rotated(W_HALF, 0.5, 2, STACK_LEFT, y)
y = cascode_ref.top + GAP
cascode_leg = Rotated(W_HALF, 0.5, 2, STACK_LEFT, y)
y = cascode_leg.top + GAP
dummy_low = Rotated(STACK_FINGER, 0.13, 1, STACK_LEFT, y)
y = dummy_low.top + GAP
leg_low = Rotated(W_HALF, L_LEG, 2, STACK_LEFT, y)
y = leg_low.top + GAP
reference_low = Rotated(W_HALF, L_REF, 2, STACK_LEFT, y)
y = reference_low.top + 0.4
stack_tap_middle = (y, y + 1.0)
y += 1.4
reference_high = Rotated(W_HALF, L_REF, 2, STACK_LEFT, y)
y = reference_high.top + GAP
leg_high = Rotated(W_HALF, L_LEG, 2, STACK_LEFT, y)
y = leg_high.top + GAP
dummy_high = Rotated(STACK_FINGER, 0.13, 1, STACK_LEFT, y)
y = dummy_high.top + 0.4
stack_tap_high = (y, y + 1.0)
STACK_TOP = y + 1.26
assert STACK_TOP <= HEIGHT - 0.1, STACK_TOP

# Draw the well and its ties
box("NWell", STACK_LEFT - 0.31, STACK_BOTTOM, STACK_RIGHT + 0.31, STACK_TOP)
well_tap = drawing.pcell("ntap1", w=f"{STACK_FINGER:g}u", l="1u")
stack_taps = (stack_tap_low, stack_tap_middle, stack_tap_high)
for low, high in stack_taps:
    drawing.place(well_tap, STACK_LEFT, low)
    m1(STACK_LEFT + 0.1, low + 0.1, STACK_RIGHT - 0.1, high - 0.1)

# Tie the dummies and the ties to vdd on the left
VDD_BUS = (0.05, 0.3)
m1(VDD_BUS[0], stack_tap_low[0] + 0.1, VDD_BUS[1], stack_tap_high[1] - 0.1)
for low, high in stack_taps:
    m1(VDD_BUS[0], low + 0.1, STACK_LEFT + 0.2, high - 0.1)
for dummy in (dummy_low, dummy_high):
    m1(VDD_BUS[0], dummy.strip(0) - 0.08, STACK_LEFT + 0.2, dummy.strip(1) + 0.08)
    middle = dummy.gate_centre(0)
    poly(0.05, middle - 0.15, STACK_LEFT - 0.1, middle + 0.15)
    poly_contact(0.2, middle)

# Join the vg gates with a bar on the right, and bar each cascode's pair of gates
VG_BAR = (STACK_RIGHT + 0.12, STACK_RIGHT + 0.42)
BAR_X = sum(VG_BAR) / 2
poly(VG_BAR[0], leg_low.gate(0)[0], VG_BAR[1], leg_high.gate(1)[1])
for device in (cascode_ref, cascode_leg):
    poly(VG_BAR[0], device.gate(0)[0], VG_BAR[1], device.gate(1)[1])

# Collect sources and drains on Metal2 columns
SLEG_X, SREF_X, DLEG_X, DREF_X, VG_X, IBREF_X = 1.5, 2.4, 4.2, 6.0, 7.8, 8.8
for leg in (leg_low, leg_high):
    for index in (0, 2):
        via1(SLEG_X, leg.strip(index))
    via1(DLEG_X, leg.strip(1))
for reference in (reference_low, reference_high):
    for index in (0, 2):
        via1(SREF_X, reference.strip(index))
    via1(DREF_X, reference.strip(1))
for index in (0, 2):
    via1(DLEG_X, cascode_leg.strip(index))
    via1(DREF_X, cascode_ref.strip(index))
via1(VG_X, cascode_ref.strip(1))
m2_line(DLEG_X, cascode_leg.strip(0), leg_high.strip(1))
m2_line(DREF_X, cascode_ref.strip(0), reference_high.strip(1))
ENTRY_SLEG_Y, ENTRY_SREF_Y = 10.75, 11.2
m2_line(SLEG_X, ENTRY_SLEG_Y, leg_high.strip(2))
m2_line(SREF_X, ENTRY_SREF_Y, reference_high.strip(2))

# Take vg over MPLEG's long gate to its column
VG_CONTACT_Y = leg_low.gate_centre(0)
poly_contact(BAR_X, VG_CONTACT_Y)
m1_track(VG_X, BAR_X, VG_CONTACT_Y)
via1(VG_X, VG_CONTACT_Y)

# Tap ibref and gc off the cascode bars
IBREF_Y = cascode_ref.gate_centre(0)
GC_Y = cascode_leg.gate_centre(1)
poly_contact(BAR_X, IBREF_Y)
poly_contact(BAR_X, GC_Y)
m1_track(IBREF_X, BAR_X, IBREF_Y)
via1(IBREF_X, IBREF_Y)

# Tie the bottom well tie to the logic's vdd rail
VDD_RISER_X = 0.75
jump(VDD_RISER_X, sum(VDD_RAIL_LOGIC) / 2, sum(stack_tap_low) / 2)


# Resistors in the right column, string and RREF side by side in one orientation.
# A resistor's contact must keep 0.2 um from another resistor's salicide block
# (Sal.d, Sal.e), so heads face only heads or an edge: RS2 and RS3 hang from the top
# and meet at tap3, RS1, RS0 and RREF stand on one foot line. Neighbours sit 40 nm
# wider than the pitch, and RS3's vdd foot, which faces RS1's body, 220 nm.
# The PCell drops the last head of an odd bend count by 10 to 20 nm, so the feet
# are offset until facing heads end their poly on one line.
RES_LEFT = VG_BAR[1] + 0.4
RES_TOP = HEIGHT - 0.2
RES_FOOT = 6.12
GAPS = {4: 0.04, 9: 0.22, 13: 0.04, 21: 0.04}


def heads(cell):
    # Metal1 terminal boxes of a resistor PCell
    return [shape.dbbox() for shape in cell.each_shape(drawing.layer("Metal1"))]


def place_resistor(cell, x, top=None, bottom=None, flip=False):
    # Place a resistor by its left poly edge and its top or bottom; return its heads, left to right
    box_ = pya.DTrans(0, flip, pya.DVector()) * cell.dbbox()
    y = top - box_.top if top is not None else bottom - box_.bottom
    transform = pya.DTrans(0, flip, pya.DVector(x, y))
    drawing.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    placed = sorted((transform * b for b in heads(cell)), key=lambda b: b.left)
    return placed, transform * cell.dbbox()


def rppd(length, bends):
    return drawing.pcell("rppd", w="0.5u", l=f"{length:g}u", b=f"{bends}", ps="0.18u")


def column(index):
    return RES_LEFT + index * PITCH + sum(gap for start, gap in GAPS.items() if index >= start)


(tap2_top, tap3_rs2), rs2_box = place_resistor(rppd(23.01, 3), column(0), top=RES_TOP, flip=True)
(tap3_rs3, vdd_rs3), rs3_box = place_resistor(rppd(35.46, 4), column(4), top=RES_TOP, flip=True)
(tap2_foot, tap1_rs1), rs1_box = place_resistor(rppd(40.01, 3), column(9), bottom=RES_FOOT + 0.05)
(tap1_rs0, tap0), rs0_box = place_resistor(rppd(36.495, 7), column(13), bottom=RES_FOOT + 0.01)
(vdd_rref, tref), rref_box = place_resistor(rppd(39.895, 5), column(21), bottom=RES_FOOT)
RES_RIGHT = column(27) - 0.18
assert RES_RIGHT + 0.2 <= WIDTH - 0.1, RES_RIGHT
assert rref_box.top <= HEIGHT - 0.15, rref_box.top

# Close the implant gaps beside RS3's vdd foot; draw.py has no EXTBlock layer
EXTBLOCK = drawing.layout.layer(111, 0)
fill = pya.DBox(rs3_box.right - 0.22, rs3_box.bottom, rs1_box.left + 0.22, rs1_box.top - 0.02)
box("pSD", fill.left, fill.bottom, fill.right, fill.top)
drawing.top.shapes(EXTBLOCK).insert(fill)


# Band under the resistors: switches, MPULL, MKEEP and MSWREF in one row, gates
# contacted below and dropped to their tracks, lower terminals on bars at LOW_Y,
# upper ones rising from UP_Y
GATE_Y, ACTIVE_Y, LOW_Y, UP_Y = 3.0, 3.35, 3.65, 5.2


class BandDevice:
    def __init__(self, x, w, l, ng, kind="pmos"):
        self.device = Upright(w, l, x, ACTIVE_Y, kind=kind, ng=ng)
        self.ng = ng
        self.x, self.right = x, self.device.right
        self.centre = (x + self.right) / 2
        # Join the fingers under the active area and contact them in the middle
        left, right = self.device.gate(0)[0], self.device.gate(ng - 1)[1]
        poly(min(left, self.centre - 0.15), GATE_Y - 0.15, max(right, self.centre + 0.15), ACTIVE_Y - 0.1)
        poly_contact(self.centre, GATE_Y)

    def strips(self, parity):
        return [self.device.strip(i) for i in range(self.ng + 1) if i % 2 == parity]

    def low(self, parity):
        # Via the strips of one parity down to the lower bar
        xs = self.strips(parity)
        for x in xs:
            via1(x, LOW_Y)
        m2_track(xs[0], xs[-1], LOW_Y)
        return xs

    def up(self, parity):
        # Via the strips of one parity to the upper bar, growing short strips upwards
        xs = self.strips(parity)
        for x in xs:
            m1(x - 0.08, ACTIVE_Y + 0.2, x + 0.08, UP_Y)
            via1(x, UP_Y)
        m2_track(xs[0], xs[-1], UP_Y)
        return xs

    def gate_drop(self, track_y):
        # Metal2 from the gate contact down to its track
        jump(self.centre, GATE_Y, track_y)


def centre(box_):
    return box_.center().x, box_.center().y


TAP3_DROP_X = 15.5
tap2_x, tap2_y = centre(tap2_foot)
tap1_x, tap1_y = centre(tap1_rs1)
tap0_x, tap0_y = centre(tap0)
tref_x, tref_y = centre(tref)
pull = BandDevice(12.85, 0.3, 0.5, 1)
switch3 = BandDevice(TAP3_DROP_X - 0.15, 4.8, 0.13, 3)
switch2 = BandDevice(switch3.right + 0.6, 3.15, 0.13, 2)
switch1 = BandDevice(switch2.right + 0.6, 1.98, 0.13, 1)
keep = BandDevice(switch1.right + 0.6, 0.5, 0.13, 1)
switch0 = BandDevice(tap0_x - 0.15, 1.18, 0.13, 1)
reference_switch = BandDevice(tref_x - 0.15 - 2 * 0.51, 3.53, 0.13, 2)
box("NWell", 12.0, ACTIVE_Y - 0.31, reference_switch.right + 0.31, ACTIVE_Y + 1.98 + 0.31)
box("pSD", pull.x - 0.18, ACTIVE_Y - 0.3, reference_switch.right + 0.18, ACTIVE_Y + 1.98 + 0.3)

# Run the enables and on from the logic to the gates
for device, name in ((switch0, "enb0"), (switch1, "enb1"), (switch2, "enb2"), (switch3, "enb3"), (pull, "on"), (keep, "on")):
    device.gate_drop(TRACK_Y[name])
for name, x, end in (("enb0", ENB_X[0], switch0), ("enb1", ENB_X[1], switch1), ("enb2", ENB_X[2], switch2),
                     ("enb3", ENB_X[3], switch3), ("on", ON_X, keep)):
    m1_track(x, end.centre, TRACK_Y[name])

# Tie MSWREF's gate to a substrate tie of its own
band_tie = drawing.pcell("ptap1", w="2u", l="0.3u")
drawing.place(band_tie, reference_switch.centre - 1.5, 2.3)
m1(reference_switch.centre - 0.15, 2.4, reference_switch.centre + 0.15, GATE_Y)

# Meet the drains on the sleg bar, and MSWREF's drain on its own sref bar
SLEG_RISER_X = 12.5
for device in (switch3, switch2, switch1, keep, switch0):
    device.low(1)
m2_track(SLEG_RISER_X, switch0.strips(1)[-1], LOW_Y)
reference_switch.low(1)
SREF_RISER_X = reference_switch.x - 0.45
m2_track(SREF_RISER_X, reference_switch.strips(1)[0], LOW_Y)

# Raise the sources
pull_sref, = pull.up(0)
pull_gc, = pull.up(1)
switch3.up(0)
switch2_x = switch2.up(0)[0]
switch1_x, = switch1.up(0)
keep_sref, = keep.up(0)
switch0_x, = switch0.up(0)
reference_switch.up(0)

# Bring sleg and sref into the stack over its bottom tie
m2_line(SLEG_RISER_X, LOW_Y, ENTRY_SLEG_Y)
m2_track(SLEG_X, SLEG_RISER_X, ENTRY_SLEG_Y)
m2_line(pull_sref, UP_Y, ENTRY_SREF_Y)
m2_track(SREF_X, pull_sref, ENTRY_SREF_Y)

# Join the other sref ends on a Metal1 line under the resistors
SREF_LINE_Y = 7.5
m1_track(pull_sref, SREF_RISER_X, SREF_LINE_Y)
via1(pull_sref, SREF_LINE_Y)
jump(keep_sref, UP_Y, SREF_LINE_Y)
m2_line(SREF_RISER_X, LOW_Y, SREF_LINE_Y)
via1(SREF_RISER_X, SREF_LINE_Y)

# Land the switch sources on the resistor feet
m2_line(switch2_x, UP_Y, tap2_y)
m2_track(tap2_x, switch2_x, tap2_y)
via1(tap2_x, tap2_y)
m2_line(switch1_x, UP_Y, tap1_y)
m2_track(switch1_x, tap1_x, tap1_y)
via1(tap1_x, tap1_y)
m1(tap1_rs1.left, tap1_rs1.bottom, tap1_rs0.right, tap1_rs1.top)
m2_line(switch0_x, UP_Y, tap0_y)
via1(switch0_x, tap0_y)
m2_line(tref_x, UP_Y, tref_y)
via1(tref_x, tref_y)

# Bring tap3 from the heads of RS2 and RS3 over RS3's bends and down to MSW3
tap3_y = tap3_rs3.center().y
m1(tap3_rs2.left, tap3_rs2.bottom, TAP3_DROP_X + 0.145, tap3_rs2.top)
via1(TAP3_DROP_X, tap3_y)
m2_line(TAP3_DROP_X, tap3_y, UP_Y)

# Join tap2's ends: RS2's head at the top, RS1's foot
TAP2_LINE_Y = 22.8
tap2_top_x, tap2_top_y = centre(tap2_top)
via1(tap2_top_x, tap2_top_y)
m2_line(tap2_top_x, tap2_top_y, TAP2_LINE_Y)
via1(tap2_top_x, TAP2_LINE_Y)
m1_track(tap2_top_x, tap2_x, TAP2_LINE_Y)
via1(tap2_x, TAP2_LINE_Y)
m2_line(tap2_x, TAP2_LINE_Y, tap2_y)

# Tie RS3's and RREF's vdd feet to the stack's bottom tie
VDD_LINE_Y = 8.0
vdd_rs3_x, vdd_rs3_y = centre(vdd_rs3)
vdd_rref_x, vdd_rref_y = centre(vdd_rref)
m1_track(STACK_RIGHT - 0.3, vdd_rs3_x, vdd_rs3_y)
m1(STACK_RIGHT - 0.6, vdd_rs3_y - 0.1, STACK_RIGHT - 0.1, stack_tap_low[1] - 0.1)
jump(vdd_rs3_x, VDD_LINE_Y, vdd_rs3_y)
m1_track(vdd_rs3_x, vdd_rref_x, VDD_LINE_Y)
jump(vdd_rref_x, vdd_rref_y, VDD_LINE_Y)


# MPASS under RS3, gated from the on line that leaves the logic over its top rail
passgate = Upright(0.5, 0.13, 14.2, 8.0, kind="nmos")
ON_LINE_Y = 9.83
pass_gate_x = passgate.gate_centre()
poly(passgate.gate()[0], passgate.top, passgate.gate()[1], ON_LINE_Y - 0.3)
poly_contact(pass_gate_x, ON_LINE_Y - 0.3)
m1(pass_gate_x - 0.15, ON_LINE_Y - 0.3, pass_gate_x + 0.15, ON_LINE_Y)
m2_line(ON_X, ROW_B_N + 0.15, ON_LINE_Y)
via1(ON_X, ON_LINE_Y)
m1_track(ON_X, pass_gate_x, ON_LINE_Y)

# Take gc from MPULL through MPASS up to the MCLEG bar
pass_ibref_x, pass_gc_x = passgate.strip(0), passgate.strip(1)
PASS_VIA_Y = passgate.y + 0.25
GC_JOG_Y = 7.6
m2_line(pull_gc, UP_Y, GC_JOG_Y)
m2_track(pull_gc, pass_gc_x, GC_JOG_Y)
m2_line(pass_gc_x, GC_JOG_Y, GC_Y)
via1(pass_gc_x, PASS_VIA_Y)
via1(pass_gc_x, GC_Y)
m1_track(BAR_X, pass_gc_x, GC_Y)

# Take ibref from MPASS to the MCREF bar and its column
via1(pass_ibref_x, PASS_VIA_Y)
m2_line(pass_ibref_x, PASS_VIA_Y, IBREF_Y)
via1(pass_ibref_x, IBREF_Y)
m1_track(BAR_X, pass_ibref_x, IBREF_Y)

# Fold RC under RS2, ibref at its foot and vg at its head
rc_cell = drawing.pcell("rhigh", w="0.5u", l="6.84u", b="2", ps="0.18u")
RC_X, RC_BOTTOM = RES_LEFT + 0.03, 12.9
rc_transform = pya.DTrans(0, False, pya.DVector(RC_X, RC_BOTTOM - rc_cell.dbbox().bottom))
drawing.top.insert(pya.DCellInstArray(rc_cell.cell_index(), rc_transform))
rc_ibref, rc_vg = sorted((rc_transform * b for b in heads(rc_cell)), key=lambda b: b.bottom)
m1(rc_ibref.left, IBREF_Y - 0.1, rc_ibref.left + 0.2, rc_ibref.top)
RC_VG_Y = rc_vg.center().y
poly_contact(BAR_X, RC_VG_Y)
m1_track(BAR_X, rc_vg.center().x, RC_VG_Y)


# Put CIBREF and CVG over the upper half; the lower 24 um stay free of the top layers
cibref = drawing.pcell("cmim", w="20u", l="20u")
cvg = drawing.pcell("cmim", w="4u", l="4u")
MIM_TOP = 45.4
CIBREF_X, CVG_X = 6.2, 0.8
drawing.place(cibref, CIBREF_X, MIM_TOP - 20.0)
drawing.place(cvg, CVG_X, MIM_TOP - 4.0)
box("Metal5", CVG_X + 4.0, MIM_TOP - 4.6, CIBREF_X, MIM_TOP + 0.6)
STACK_VIA_Y = 46.6
IBREF_STACK_X, VG_STACK_X, VDD_STACK_X = IBREF_X, 2.8, 5.0
for x in (IBREF_STACK_X, VG_STACK_X):
    drawing.via(x, STACK_VIA_Y, "Metal2", "TopMetal1", columns=2, rows=2)
    box("TopMetal1", x - 0.82, MIM_TOP - 1.0, x + 0.82, STACK_VIA_Y)

# Tie the bottom plates to the stack's top tie
box("Metal5", VDD_STACK_X - 0.35, MIM_TOP, VDD_STACK_X + 0.35, STACK_VIA_Y)
drawing.via(VDD_STACK_X, STACK_VIA_Y, "Metal2", "Metal5", columns=2, rows=2)
via1(VDD_STACK_X, sum(stack_tap_high) / 2)
m2(VDD_STACK_X - 0.35, STACK_VIA_Y, VDD_STACK_X + 0.35, sum(stack_tap_high) / 2 + 0.1)

# Run ibref and vg up their columns to the stacks
m2_line(IBREF_X, IBREF_Y, STACK_VIA_Y)
VG_JOG_Y = 45.5
m2_line(VG_X, cascode_ref.strip(1), VG_JOG_Y)
m2_track(VG_STACK_X, VG_X, VG_JOG_Y)
m2_line(VG_STACK_X, VG_JOG_Y, STACK_VIA_Y)


# Pin the ports
for k in range(4):
    x = row_a[2 * k] - 0.35
    left = max(x - 0.3, VSS_X + 0.36)
    drawing.pin("Metal2", f"ibsec[{k}]", left, 0.0, left + 0.6, 0.6)
drawing.pin("Metal2", "vss", 10.7, 0.0, 11.3, 0.6)
m2_line(11.0, 0.3, sum(VSS_RAIL_A) / 2)
via1(11.0, sum(VSS_RAIL_A) / 2)
drawing.pin("Metal2", "vdd", 11.7, 0.0, 12.3, 0.6)
m1(LOGIC_RIGHT, VDD_RAIL_LOGIC[0], 12.15, VDD_RAIL_LOGIC[1])
m2_line(12.0, 0.3, sum(VDD_RAIL_LOGIC) / 2)
via1(12.0, sum(VDD_RAIL_LOGIC) / 2)
IN_Y = cascode_leg.strip(1)
drawing.pin("Metal2", "in", 0.0, IN_Y - 0.3, 0.6, IN_Y + 0.3)
m2_track(0.3, 0.95, IN_Y)
via1(0.95, IN_Y)
IBREF_PIN_X = 6.9
m2_track(IBREF_PIN_X, IBREF_X, STACK_VIA_Y)
drawing.pin("Metal2", "ibref", IBREF_PIN_X - 0.3, HEIGHT - 0.6, IBREF_PIN_X + 0.3, HEIGHT)
m2_line(IBREF_PIN_X, STACK_VIA_Y, HEIGHT - 0.3)

drawing.write(output_path("rajir_ibsrc"))
