# Rajir integrator layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, output_path

drawing = Drawing("rajir_integrator")


def rect(layer, x1, y1, x2, y2):
    drawing.box(layer, x1, y1, x2, y2)


def poly_contact(x, y):
    # Poly pad under a Metal1 pad large enough for M1.d
    drawing.via(x, y, "GatPoly", "Metal1")
    rect("Metal1", x - 0.15, y - 0.16, x + 0.15, y + 0.16)


def via1(x, y):
    drawing.via(x, y, "Metal1", "Metal2")


def strip_via1(x, y):
    # Via on a 0.16 um contact strip, with Metal1 grown for M1.d
    via1(x, y)
    rect("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)


# Rows, bottom to top
VSS_RAIL = (1.4, 2.4)
NMOS_Y = 2.8
MIDDLE_Y = 3.55
PMOS_Y = 4.0
VDD_RAIL = (4.7, 5.7)
ENB_Y = 6.04
MSP_Y = 6.4
RST_Y = 7.12
EN_Y = 7.62
PARK_Y = 8.12
CHAIN_Y = 8.6
VSS_RAIL_TOP = (9.4, 10.4)

# Place the port pads on the bottom edge, below CINT's bottom plate
PAD = 0.7
pads = {"vss": 0.4, "vdd": 1.35, "int_rst": 2.32, "int_en": 5.4, "imir": 10.0, "vint": 11.05}
for name, x in pads.items():
    drawing.pin("Metal2", name, x, 0.0, x + PAD, PAD)

# Draw the supply rails and their ties
rect("Metal1", 0.45, VSS_RAIL[0], 13.3, VSS_RAIL[1])
for x in (3.2, 6.4, 9.6, 12.0):
    drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), x, VSS_RAIL[0])
rect("Metal1", 1.5, VDD_RAIL[0], 11.6, VDD_RAIL[1])
for x in (2.4, 6.0, 9.2):
    drawing.place(drawing.pcell("ntap1", w="1u", l="1u"), x, VDD_RAIL[0])
rect("Metal1", 9.5, VSS_RAIL_TOP[0], 13.3, VSS_RAIL_TOP[1])
for x in (10.3, 11.9):
    drawing.place(drawing.pcell("ptap1", w="1u", l="1u"), x, VSS_RAIL_TOP[0])
rect("NWell", 1.95, PMOS_Y - 0.31, 11.5, MSP_Y + 0.61)

# Bring the supply pads up to the rails
rect("Metal2", 0.75, 0.0, 0.95, 2.0)
via1(0.85, 1.9)
rect("Metal2", 1.65, 0.0, 1.85, 5.3)
via1(1.75, 5.2)

# Place the inverters: MR1, MR2 on int_rst, ME1 to ME3 on int_en
nmos_inverter = drawing.pcell("nmos", w="0.15u", l="0.13u", ng=1)
pmos_inverter = drawing.pcell("pmos", w="0.3u", l="0.13u", ng=1)
columns = [2.3, 3.9, 5.5, 7.1, 8.7]
for x0 in columns:
    # The narrow NMOS is a dogbone whose gate sits 0.03 right of the PMOS gate
    drawing.place(nmos_inverter, x0 - 0.03, NMOS_Y)
    drawing.place(pmos_inverter, x0, PMOS_Y)
    rect("GatPoly", x0 + 0.34, NMOS_Y + 0.3, x0 + 0.47, PMOS_Y)
    rect("GatPoly", x0 - 0.05, MIDDLE_Y - 0.15, x0 + 0.47, MIDDLE_Y + 0.15)
    poly_contact(x0 + 0.12, MIDDLE_Y)
    rect("Metal1", x0 + 0.04, VSS_RAIL[1] - 0.1, x0 + 0.2, NMOS_Y + 0.1)
    rect("Metal1", x0 + 0.07, PMOS_Y + 0.2, x0 + 0.23, VDD_RAIL[0] + 0.1)
    rect("Metal1", x0 + 0.58, NMOS_Y + 0.02, x0 + 0.77, PMOS_Y + 0.3)

# Chain each inverter into the next
for previous, x0 in ((2.3, 3.9), (5.5, 7.1), (7.1, 8.7)):
    rect("Metal1", previous + 0.7, MIDDLE_Y - 0.1, x0, MIDDLE_Y + 0.1)

# Bring the control inputs up to the first gates
rect("Metal2", 2.32, 0.0, 2.52, MIDDLE_Y)
via1(2.42, MIDDLE_Y)
rect("Metal2", 5.52, 0.0, 5.72, MIDDLE_Y)
via1(5.62, MIDDLE_Y)

# Lift the inverter outputs towards the switch gates
outputs = {"rst": (3.9, RST_Y), "enb": (5.5, ENB_Y), "en": (7.1, EN_Y), "park": (8.7, PARK_Y)}
for x0, y in outputs.values():
    x = x0 + 0.675
    via1(x, MIDDLE_Y)
    rect("Metal2", x - 0.1, MIDDLE_Y, x + 0.1, y + 0.1)
    via1(x, y)

# Place the park, stop and reset switches as one diffusion
# Order: vss|park|imir|en|smid|en|vint|rst|rmid|rst|vss
CHAIN_X = 9.67
chain_device = drawing.pcell("nmos", w="0.3u", l="0.13u", ng=1)
for k in range(5):
    drawing.place(chain_device, CHAIN_X + 0.51 * k, CHAIN_Y)
strip = [CHAIN_X + 0.15 + 0.51 * k for k in range(6)]
gate = [CHAIN_X + 0.405 + 0.51 * k for k in range(5)]
for x in (strip[0], strip[5]):
    rect("Metal1", x - 0.08, CHAIN_Y + 0.2, x + 0.08, VSS_RAIL_TOP[0] + 0.1)

# Grow the unwired rmid and smid strips for M1.d
for x in (strip[2], strip[4]):
    rect("Metal1", x - 0.08, CHAIN_Y + 0.2, x + 0.08, CHAIN_Y + 0.6)

# Join the switch gates below the diffusion, one contact a control
gate_bottom = CHAIN_Y - 0.18
rect("GatPoly", gate[0] - 0.065, PARK_Y, gate[0] + 0.065, gate_bottom)
poly_contact(gate[0], PARK_Y)
for left, y in ((1, EN_Y), (3, RST_Y)):
    for k in (left, left + 1):
        rect("GatPoly", gate[k] - 0.065, y, gate[k] + 0.065, gate_bottom)
    rect("GatPoly", gate[left] - 0.065, y - 0.15, gate[left + 1] + 0.065, y + 0.15)
    poly_contact((gate[left] + gate[left + 1]) / 2, y)

# Run the control tracks to the switch gates
rect("Metal1", 3.9 + 0.53, RST_Y - 0.12, (gate[3] + gate[4]) / 2, RST_Y + 0.12)
rect("Metal1", 7.1 + 0.53, EN_Y - 0.12, (gate[1] + gate[2]) / 2, EN_Y + 0.12)
rect("Metal1", 8.7 + 0.53, PARK_Y - 0.12, gate[0], PARK_Y + 0.12)

# Place the stop switch PMOS under the chain, its source on imir
MSP_X = CHAIN_X + 0.51
drawing.place(drawing.pcell("pmos", w="0.3u", l="0.13u", ng=1), MSP_X, MSP_Y)
msp_gate = MSP_X + 0.405
rect("GatPoly", msp_gate - 0.065, ENB_Y, msp_gate + 0.065, MSP_Y)
poly_contact(msp_gate, ENB_Y)
rect("Metal1", 5.5 + 0.53, ENB_Y - 0.12, msp_gate, ENB_Y + 0.12)

# Bring imir and vint from their pads to the switches
for x in (strip[1], strip[3]):
    rect("Metal2", x - 0.1, 0.0, x + 0.1, CHAIN_Y + 0.25)
    strip_via1(x, CHAIN_Y + 0.15)
strip_via1(strip[1], MSP_Y + 0.15)
rect("Metal1", MSP_X + 0.58, MSP_Y + 0.05, strip[3] + 0.15, MSP_Y + 0.25)
via1(strip[3], MSP_Y + 0.15)

# Tie the bottom vss rail to the top one
rect("Metal2", 12.95, 1.8, 13.15, 10.0)
via1(13.05, 1.9)
via1(13.05, 9.9)

# Place CINT over the whole region, its bottom plate flush with the top edge
drawing.place(drawing.pcell("cmim", w="36.2u", l="36.2u"), 0.6, 1.8)

# Drop the bottom plate to the vss line
drawing.via(13.05, 3.2, "Metal2", "Metal5", columns=2, rows=2)

# Bring the top plate out to a Metal5 island below the bottom plate, then down to vint
# Keep the island 0.25 um from the plate, since Mn.e asks 0.24 um beside a wide line
rect("TopMetal1", 11.85, 0.0, 13.49, 3.0)
rect("TopVia1", 12.62, 0.43, 13.04, 0.85)
rect("Metal5", 11.8, 0.28, 13.25, 0.95)
drawing.via(12.2, 0.615, "Metal2", "Metal5", columns=2, rows=2)
rect("Metal2", 11.05, 0.31, 12.55, 0.92)

drawing.write(output_path("rajir_integrator"))
