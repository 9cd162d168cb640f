# Rajir bias hold layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, output_path

drawing = Drawing("rajir_hold")
rect, hline, contact_head = drawing.box, drawing.hline, drawing.contact_head


def vline(layer, x, y1, y2, width=0.16):
    drawing.vline(layer, x, y1, y2, width)


def via1(x, y):
    drawing.via1(x, y, metal1_half=0.105)


# The cell sits at core (0, 0), so every coordinate here is a core coordinate.


def mos(kind, w, x, y):
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l="0.13u", ng=1), x, y)


def pad(name, x1, width=0.6):
    drawing.pin("Metal2", name, x1, PAD_Y[0], x1 + width, PAD_Y[1])


# Port pads along the bottom edge of L2, clear of every plate
PAD_Y = (39.8, 40.4)
PADS = {"phi_b": 31.0, "vdd": 31.9, "vss": 32.8, "ramp_bias": 34.0, "hold": 35.0}
for name, x in PADS.items():
    pad(name, x)

# Rows of the phase driver, bottom to top
VSS_RAIL = (40.9, 41.5)
NMOS_Y = 42.0
MIDDLE_Y = 42.75
PMOS_Y = 43.2
VDD_RAIL = (44.2, 45.2)

# Draw the substrate rail under the driver and the well rail over it
drawing.place(drawing.pcell("ptap1", w="2.8u", l="0.5u"), 31.1, 40.95)
rect("Metal1", 31.0, VSS_RAIL[0], 34.0, VSS_RAIL[1])
drawing.place(drawing.pcell("ntap1", w="1u", l="2.6u"), 33.9, VDD_RAIL[0], rotation=1)
rect("Metal1", 31.0, VDD_RAIL[0] + 0.1, 34.2, VDD_RAIL[1] - 0.1)
rect("NWell", 31.06, PMOS_Y - 0.31, 34.67, VDD_RAIL[1] + 0.24)

# Place the three inverters: phi_b to phn, phn to ph, ph to dgu
columns = {"phn": (31.45, 0.15, 0.3), "ph": (32.5, 0.3, 0.6), "dgu": (33.55, 0.15, 0.3)}
for x0, wn, wp in columns.values():
    # The narrow NMOS is a dogbone whose gate sits 0.03 right of the PMOS gate
    nmos_x = x0 - 0.03 if wn < 0.3 else x0
    mos("nmos", wn, nmos_x, NMOS_Y)
    mos("pmos", wp, x0, PMOS_Y)
    rect("GatPoly", x0 + 0.34, NMOS_Y + 0.3, x0 + 0.47, PMOS_Y)
    rect("GatPoly", x0 - 0.05, MIDDLE_Y - 0.15, x0 + 0.47, MIDDLE_Y + 0.15)
    drawing.via(x0 + 0.12, MIDDLE_Y, "GatPoly", "Metal1")
    rect("Metal1", x0 - 0.03, MIDDLE_Y - 0.16, x0 + 0.27, MIDDLE_Y + 0.16)
    vline("Metal1", nmos_x + 0.15, VSS_RAIL[1] - 0.1, NMOS_Y + 0.1)
    vline("Metal1", x0 + 0.15, PMOS_Y + 0.2, VDD_RAIL[0] + 0.2)
    rect("Metal1", x0 + 0.58, NMOS_Y + 0.02, x0 + 0.77, PMOS_Y + 0.3)

# Chain each output into the next gate
for previous, following in (("phn", "ph"), ("ph", "dgu")):
    start, end = columns[previous][0], columns[following][0]
    hline("Metal1", MIDDLE_Y, start + 0.7, end, width=0.2)

# Bring phi_b up the left edge to the first gate
phi_x = columns["phn"][0] + 0.12
vline("Metal2", 31.1, PAD_Y[1] - 0.1, MIDDLE_Y + 0.1, width=0.2)
hline("Metal2", MIDDLE_Y, 31.0, phi_x)
via1(phi_x, MIDDLE_Y)

# Bring vdd up to the well rail
vline("Metal2", 32.2, PAD_Y[1] - 0.1, 44.8, width=0.2)
via1(32.2, 44.7)

# Tie the substrate rail to its pad and to the plates' bottom plate
drawing.via(32.9, 41.2, "Metal1", "Metal5", columns=2, rows=2)
rect("Metal2", 32.8, PAD_Y[1] - 0.1, 33.25, 40.95)

# Place the switch MS and its half-size dummy MD on one diffusion
# MD sits on the hold side, one contact pitch from MS, and the gap is filled with
# Activ so the hold junction stays one piece. Abutted, MD's gate would run 0.04 um
# from MS's wider drain.
MS_X, MS_Y = 34.3, 40.85
MD_X, MD_Y = 35.15, 41.15
mos("nmos", 0.6, MS_X, MS_Y)
mos("nmos", 0.3, MD_X, MD_Y)
rect("Activ", MS_X + 0.81, MD_Y, MD_X, MD_Y + 0.3)
hold_strips = (MS_X + 0.66, MD_X + 0.15, MD_X + 0.66)

# Join the hold strips below the pair and take them to the pad and the plates
HOLD_BAR = (40.5, 40.8)
rect("Metal1", hold_strips[0] - 0.08, HOLD_BAR[0], hold_strips[2] + 0.08, HOLD_BAR[1])
for x in hold_strips:
    vline("Metal1", x, HOLD_BAR[1] - 0.05, MD_Y + 0.1)
via1(35.35, 40.6)

# Take ramp_bias from MS's source to its pad
ramp_x = MS_X + 0.15
vline("Metal1", ramp_x, 40.5, MS_Y + 0.1)
via1(ramp_x, 40.55)
rect("Metal2", ramp_x - 0.145, PAD_Y[1] - 0.1, ramp_x + 0.145, 40.65)

# Contact both gates above the pair, away from the hold wiring
HEAD_Y = 41.9
ms_gate = MS_X + 0.405
md_gate = MD_X + 0.405
rect("GatPoly", ms_gate - 0.065, MS_Y + 0.6, ms_gate + 0.065, HEAD_Y)
contact_head(ms_gate, HEAD_Y)
rect("GatPoly", md_gate - 0.065, MD_Y + 0.3, md_gate + 0.065, HEAD_Y)
contact_head(md_gate, HEAD_Y)

# Place MDL up the right side, drain (dg) on the left strip, gate contacted at the top
MDL_X, MDL_Y = 36.45, 41.6
mos("nmos", 10, MDL_X, MDL_Y)
dg_x = MDL_X + 0.15
mdl_vss_x = MDL_X + 0.66
mdl_gate = MDL_X + 0.405
rect("GatPoly", mdl_gate - 0.065, MDL_Y + 10.0, mdl_gate + 0.065, 52.0)
contact_head(mdl_gate, 52.0)

# Join dg: MD's gate to MDL's drain
rect("Metal1", md_gate, HEAD_Y - 0.1, dg_x + 0.08, HEAD_Y + 0.1)

# Run ph from the second inverter to MS's gate and over the top to MDL's gate
ph_x = columns["ph"][0] + 0.675
via1(ph_x, NMOS_Y + 0.15)
rect("Metal2", ph_x - 0.145, HEAD_Y - 0.1, ph_x + 0.145, NMOS_Y + 0.25)
via1(ms_gate, HEAD_Y)
hline("Metal2", HEAD_Y, ph_x - 0.145, 34.95)
vline("Metal2", 34.85, HEAD_Y - 0.1, 52.1, width=0.2)
hline("Metal2", 52.0, 34.75, mdl_gate + 0.145)
via1(mdl_gate, 52.0)

# Place the followers MDU1 to MDU3 as one stack: vdd, du1, du2, dg
STACK_X, STACK_Y = 33.9, 46.1
for k in range(3):
    mos("nmos", 0.15, STACK_X + 0.57 * k, STACK_Y)
stack_strips = [STACK_X + 0.15 + 0.57 * k for k in range(4)]
stack_gates = [STACK_X + 0.435 + 0.57 * k for k in range(3)]
vline("Metal1", stack_strips[0], VDD_RAIL[1] - 0.2, STACK_Y + 0.2)
for x in stack_strips[1:3]:
    # Grow the inner nodes for M1.d
    vline("Metal1", x, STACK_Y - 0.5, STACK_Y + 0.28)
rect("Metal1", stack_strips[3] - 0.08, STACK_Y + 0.05, dg_x + 0.08, STACK_Y + 0.25)

# Join the follower gates above the stack and feed dgu up from the third inverter
dgu_x = columns["dgu"][0] + 0.675
rect("GatPoly", dgu_x - 0.15, STACK_Y + 0.38, stack_gates[2] + 0.065, STACK_Y + 0.6)
contact_head(dgu_x, STACK_Y + 0.75)
via1(dgu_x, PMOS_Y + 0.1)
vline("Metal2", dgu_x, PMOS_Y, STACK_Y + 0.85, width=0.2)
via1(dgu_x, STACK_Y + 0.75)

# Tie the stack's substrate and MDL's source to the plates' bottom plate
# This corner reaches vss only through the bottom plate, since ph's Metal2 blocks a
# direct run to the substrate rail.
drawing.place(drawing.pcell("ptap1", w="1.3u", l="0.5u"), 34.6, 47.35)
via1(35.5, 47.6)
via1(mdl_vss_x, 47.6)
hline("Metal2", 47.6, 35.355, 37.3)
drawing.via(36.95, 47.6, "Metal2", "Metal5", columns=2, rows=2)

# Place the CB plates (cap_cmim MIM boxes) and join their TopMetal1 across the gaps
# The PCells inset TopMetal1 from the MIM edge by a varying amount, so each join
# spans the real TopMetal1 edges. CB4, beyond CINT, has no join on TopMetal1.
PLATES = [
    (0.6, 40.4, 17.5, 67.4),
    (18.1, 53.4, 36.8, 67.4),
    (31.1, 41.6, 36.8, 52.8),
    (39.78, 0.6, 67.4, 23.6),
]
JOINS = [(0, 1, "beside"), (2, 1, "below")]
top_metal = []
for x1, y1, x2, y2 in PLATES:
    plate = drawing.pcell("cmim", w=f"{x2 - x1:.2f}u", l=f"{y2 - y1:.2f}u")
    drawing.place(plate, x1, y1)
    top_metal.append(plate.dbbox_per_layer(drawing.layer("TopMetal1")).moved(x1, y1))
for first, second, relation in JOINS:
    a, b = top_metal[first], top_metal[second]
    if relation == "beside":
        rect("TopMetal1", a.right, max(a.bottom, b.bottom), b.left, min(a.top, b.top))
    else:
        rect("TopMetal1", max(a.left, b.left), a.top, min(a.right, b.right), b.bottom)

# Bring the top plates down to a Metal5 island below the right plate, then to hold
# Keep the island 0.25 um from the plate, since Mn.e asks 0.24 um beside a wide line.
# The strap runs 1.8 um into the plate's TopMetal1, since a shorter overlap leaves a
# diagonal neck under TM1.a's 1.64 um.
ISLAND_X = 35.7
rect("TopMetal1", ISLAND_X, 39.8, ISLAND_X + 1.64, top_metal[2].bottom + 1.8)
rect("TopVia1", ISLAND_X + 0.77, 40.23, ISLAND_X + 1.19, 40.65)
rect("Metal5", ISLAND_X - 0.05, 40.08, ISLAND_X + 1.4, 40.75)
drawing.via(ISLAND_X + 0.35, 40.415, "Metal2", "Metal5", columns=2, rows=2)

# Join the island's stack, the hold pad and the pair's via in one piece of Metal2
rect("Metal2", 35.205, 40.11, ISLAND_X + 0.05, 40.7)

# Bring CB4's top plate down beside it, in the gap between L1 and R1
# Its TopMetal1 keeps TM1.b's 1.64 um from CINT's, which ends at x = 36.34, and its
# Metal5 island sits 0.24 um left of the plate, which pushes the plate to x = 39.78.
cb4 = top_metal[3]
STRAP_X = 37.98
rect("TopMetal1", STRAP_X, cb4.top - 1.8, cb4.left + 1.8, cb4.top)
cb4_via = (STRAP_X + 0.63, cb4.top - 0.9)
rect("TopVia1", cb4_via[0] - 0.21, cb4_via[1] - 0.21, cb4_via[0] + 0.21, cb4_via[1] + 0.21)
rect("Metal5", cb4_via[0] - 0.31, cb4_via[1] - 0.31, cb4_via[0] + 0.31, cb4_via[1] + 0.31)
drawing.via(cb4_via[0], cb4_via[1], "Metal4", "Metal5")

# Run hold up the gap on Metal4 to the hold stack
HOLD_X = 37.7
hline("Metal4", cb4_via[1], HOLD_X - 0.15, cb4_via[0] + 0.15, width=0.3)
vline("Metal4", HOLD_X, cb4_via[1] - 0.15, 40.565, width=0.3)
hline("Metal4", 40.415, ISLAND_X + 0.35, HOLD_X + 0.15, width=0.3)

# Run CB4's bottom plate up beside it into CB3's bottom plate
VSS_X = 38.3
BOTTOM_Y = 23.75
drawing.via(39.6, BOTTOM_Y, "Metal4", "Metal5")
hline("Metal4", BOTTOM_Y, VSS_X - 0.15, 39.75, width=0.3)
vline("Metal4", VSS_X, BOTTOM_Y - 0.15, 42.15, width=0.3)
hline("Metal4", 42.0, 36.85, VSS_X + 0.15, width=0.3)
drawing.via(37.0, 42.0, "Metal4", "Metal5")

drawing.write(output_path("rajir_hold"))
