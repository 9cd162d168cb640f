# Rajir bias references layout

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing, output_path

drawing = Drawing("rajir_bias")

# Keep inside region R2, 29.4 x 14.8 um
WIDTH, HEIGHT = 29.4, 14.8
VSS_RAIL = (0.95, 1.63)
ROW_N = 2.3
GATE_Y = ROW_N + 1.33
IAMP_Y = 4.2
VBPC_Y = 4.8
ISLAND_Y = 13.87


class Device:
    """Placed MOS PCell: strip centres, gate spans and vertical extents."""

    def __init__(self, x, y, w, l):
        self.x, self.y, self.l = x, y, l
        self.bottom, self.top = y, y + w
        self.gate_bottom, self.gate_top = y - 0.18, y + w + 0.18

    def strip(self, index):
        return self.x + 0.15 + index * (self.l + 0.38)

    def gate(self):
        return self.x + 0.34, self.x + 0.34 + self.l

    def gate_centre(self):
        return self.x + 0.34 + self.l / 2


def mos(kind, w, l, x, y):
    drawing.place(drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=1), x, y)
    return Device(x, y, w, l)


def m1(x1, y1, x2, y2):
    drawing.box("Metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    drawing.box("Metal2", x1, y1, x2, y2)


def poly(x1, y1, x2, y2):
    drawing.box("GatPoly", x1, y1, x2, y2)


def vline(x, y1, y2, width=0.16):
    m1(x - width / 2, y1, x + width / 2, y2)


def hline(y, x1, x2, width=0.16):
    m1(x1, y - width / 2, x2, y + width / 2)


def track(y, x1, x2):
    m2(min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def riser(x, y1, y2):
    m2(x - 0.1, min(y1, y2), x + 0.1, max(y1, y2) + 0.1)


def via1(x, y, vertical=True):
    drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if vertical:
        m1(x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    m2(x - 0.145, y - 0.1, x + 0.145, y + 0.1)


def stack(x, y):
    # Stack Metal2 to Metal5, with Metal3 and Metal4 widened to their minimum area
    drawing.via(x, y, "Metal2", "Metal5")
    for layer in ("Metal3", "Metal4"):
        drawing.box(layer, x - 0.21, y - 0.21, x + 0.21, y + 0.21)


def island(x, y):
    # Take a top plate down to Metal2 through a Metal5 island
    drawing.box("Metal5", x - 0.31, y - 0.31, x + 0.31, y + 0.31)
    drawing.box("TopVia1", x - 0.21, y - 0.21, x + 0.21, y + 0.21)
    stack(x, y)


contact_head = drawing.contact_head


def pad(name, x):
    drawing.pin("Metal2", name, x - 0.3, 0.0, x + 0.3, 0.6)


# Draw the substrate ties under the NMOS row
ptap = drawing.pcell("ptap1", w="0.78u", l="15.6u")
drawing.place(ptap, 16.0, 0.9, rotation=1)
m1(0.4, VSS_RAIL[0], 16.0, VSS_RAIL[1])

# Place D MN0 MN1 MN0 D, sources on the left, tops level and MN1 at the centre
# MN0 and the dummies sit 0.28 um lower, so their 1.28 um channels end where MN1's does.
low = ROW_N - 0.28
units = [mos("nmos", 1.28, 1.4, 1.3, low), mos("nmos", 1.28, 1.4, 4.3, low),
         mos("nmos", 1, 2, 7.0, ROW_N),
         mos("nmos", 1.28, 1.4, 10.3, low), mos("nmos", 1.28, 1.4, 13.3, low)]
dummies = (units[0], units[4])
mn0a, mn1, mn0b = units[1:4]
for unit in units[1:4]:
    vline(unit.strip(0), VSS_RAIL[1] - 0.1, unit.top)

# Tie the dummies to vss
for dummy in dummies:
    left, right = dummy.gate()
    contact_head(dummy.gate_centre(), GATE_Y)
    poly(left, dummy.gate_top, right, GATE_Y)
    hline(GATE_Y, dummy.strip(0) - 0.08, dummy.strip(1) + 0.08, width=0.26)
    for index in (0, 1):
        vline(dummy.strip(index), VSS_RAIL[1] - 0.1, GATE_Y)

# Strap the MN0 and MN1 gates, vbn at the strap's left end
poly(mn0a.gate()[0], mn0a.gate_top, mn0b.gate()[1], mn0a.gate_top + 0.3)
vbn_x = 5.3
contact_head(vbn_x, GATE_Y)
via1(vbn_x, GATE_Y)

# Join iamp: MN0 drains and the left end of R0
for unit in (mn0a, mn0b):
    vline(unit.strip(1), unit.bottom, IAMP_Y + 0.145)
    via1(unit.strip(1), IAMP_Y)

# Take MN1's drain to vbpc
vline(mn1.strip(1), mn1.bottom, VBPC_Y + 0.145)
via1(mn1.strip(1), VBPC_Y)

# Lay R0 across the cell between iamp and vbn
rppd = drawing.pcell("rppd", w="0.5u", l="20u", b=0)
drawing.place(rppd, 21.5, 5.25, rotation=1)
r0_left, r0_right, r0_y = 1.22, 21.78, 5.5
vline(r0_left, IAMP_Y - 0.145, r0_y)
via1(r0_left, IAMP_Y)
track(IAMP_Y, r0_left, mn0b.strip(1))

# Join vbn: gate strap, right end of R0 and C0's top plate
vline(r0_right, GATE_Y - 0.145, 6.2 + 0.145)
via1(r0_right, GATE_Y)
via1(r0_right, 6.2)
track(GATE_Y, vbn_x, r0_right)
riser(r0_right, 6.2, ISLAND_Y)

# Place MPA under the MPB diode, n1 on their shared right strip
mpa = mos("pmos", 1, 10, 17.7, 7.6)
mpb = mos("pmos", 2, 1, 26.7, 9.6)
vline(mpa.strip(1), mpa.bottom, mpb.top)
vline(mpa.strip(0), mpa.bottom, 13.5)
drawing.box("pSD", mpb.x - 0.18, mpa.top + 0.2, mpb.x + 1.86, mpb.bottom - 0.2)

# Bridge both gates in poly and tie them to MPB's drain
bridge = mpb.gate()
poly(bridge[0], mpa.gate_top, bridge[1], mpb.gate_bottom)
head_x, head_y = mpb.gate_centre(), 9.1
contact_head(head_x, head_y)
hline(head_y, mpb.strip(0) - 0.08, head_x + 0.13, width=0.26)
vline(mpb.strip(0), VBPC_Y - 0.145, mpb.top)
via1(mpb.strip(0), VBPC_Y)

# Draw the well ties along the top, under the top-plate islands
ntap = drawing.pcell("ntap1", w="1u", l="11.5u")
drawing.place(ntap, 29.1, 13.4, rotation=1)
m1(17.6, 13.48, 29.1, 14.32)
drawing.box("NWell", 17.3, 7.0, 29.34, 14.64)

# Place C0, vbn to vss
# The region's height leaves 12.8 um for it, so 15.31 um wide keeps its 296 fF.
c0 = drawing.pcell("cmim", w="15.31u", l="12.8u")
drawing.place(c0, 0.6, 1.35)

# Place C1, vdd to vbpc
c1 = drawing.pcell("cmim", w="10u", l="10u")
drawing.place(c1, 17.91, 1.35)

# Take the top plates to their islands, 1.64 um apart
# The vbn strip spans all of C0; a short overlap left a TopMetal1 step under 1.64 um.
drawing.box("TopMetal1", 0.695, 13.05, r0_right + 0.82, 14.69)
island(r0_right, ISLAND_Y)
vdd_x = r0_right + 3.3
drawing.box("TopMetal1", vdd_x - 0.82, 11.0, vdd_x + 0.82, 14.69)
island(vdd_x, ISLAND_Y)
via1(vdd_x, ISLAND_Y, vertical=False)
m2(vdd_x - 0.21, ISLAND_Y - 0.21, vdd_x + 0.21, ISLAND_Y + 0.21)

# Take the bottom plates down at their edges, clear of the MIM
stack(1.5, 1.05)
via1(1.5, 1.05, vertical=False)
stack(28.21, VBPC_Y)
track(VBPC_Y, mn1.strip(1), 28.21)

# Put the ports on the lower edge, clear of the plates
pad("vss", 1.5)
riser(1.5, 0.0, 1.05)
pad("iamp", 3.0)
riser(3.0, 0.0, IAMP_Y)
pad("vbn", vbn_x)
riser(vbn_x, 0.0, GATE_Y)
pad("vbpc", 26.5)
riser(26.5, 0.0, VBPC_Y)
pad("vdd", 28.9)
riser(28.9, 0.0, ISLAND_Y)
via1(28.9, ISLAND_Y)

drawing.write(output_path("rajir_bias"))
