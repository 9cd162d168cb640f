# Rajir comparator layout

import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import Drawing, output_path

drawing = Drawing("rajir_comparator")

WIDTH = 22.4
VSS_RAIL = (0.15, 0.83)
VDD_RAIL = (10.78, 11.62)
NWELL = (5.2, 11.94)

# Rows: loads and MN5, small NMOS, pair and small PMOS, PMOS mirror
# The pair's 2 um fingers start lower than the small PMOS beside it.
ROW_LOAD = 1.4
ROW_N = 4.3
ROW_PAIR = 5.55
ROW_P = 6.4
ROW_MIRROR = 8.9

# Metal2 tracks
D1_LOW_Y = 2.9
O2_LOW_Y = 2.4
O1_Y = 4.45
CMP_EN_Y = 4.95
EN_Y = 5.5
RAMP_Y = 5.04
D1_HIGH_Y = 6.9
VINT_Y = 7.98
TAIL_Y = 8.4
O2_HIGH_Y = 9.4


class Device:
    """Placed MOS PCell: strip centres, gate spans and vertical extents."""

    def __init__(self, x, y, w, l, ng):
        self.x, self.y, self.l, self.ng = x, y, l, ng
        finger = w / ng
        # Narrow devices sit their gate further from the contact strip
        self.offset = 0.34 if finger >= 0.3 else 0.37
        self.pitch = l + 2 * self.offset - 0.3
        channel = (0.0, finger) if finger >= 0.3 else (0.15 - finger / 2, 0.15 + finger / 2)
        self.bottom = y
        self.top = y + max(finger, 0.3)
        self.gate_bottom = y + channel[0] - 0.18
        self.gate_top = y + channel[1] + 0.18
        self.strip_bottom = y + (0.0 if finger >= 0.3 else 0.02)
        self.strip_top = y + (finger if finger >= 0.3 else 0.28)

    def strip(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        left = self.x + self.offset + index * self.pitch
        return left, left + self.l

    def gate_centre(self, index):
        left, right = self.gate(index)
        return (left + right) / 2


def mos(kind, w, l, x, y, ng=1):
    cell = drawing.pcell(kind, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
    drawing.place(cell, x, y)
    return Device(x, y, w, l, ng)


def m1(x1, y1, x2, y2):
    drawing.box("Metal1", x1, y1, x2, y2)


def m2(x1, y1, x2, y2):
    drawing.box("Metal2", x1, y1, x2, y2)


def poly(x1, y1, x2, y2):
    drawing.box("GatPoly", x1, y1, x2, y2)


def vline(x, y1, y2, width=0.16):
    m1(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hline(y, x1, x2, width=0.16):
    m1(min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


def track(y, x1, x2):
    # Run a 0.2 um Metal2 wire past its end vias
    m2(min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def riser(x, y1, y2):
    m2(x - 0.1, min(y1, y2) - 0.145, x + 0.1, max(y1, y2) + 0.145)


def via1(x, y, vertical=True):
    # Drop a Via1 with its Metal1 endcap along the strip below
    drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if vertical:
        m1(x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    else:
        m1(x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    m2(x - 0.145, y - 0.1, x + 0.145, y + 0.1)


contact_head = drawing.contact_head


def pad(name, x1, y1, x2, y2):
    drawing.pin("Metal2", name, x1, y1, x2, y2)


# Draw the substrate ties along the bottom and the well ties along the top
ptap = drawing.pcell("ptap1", w="0.78u", l=f"{WIDTH - 0.2:g}u")
drawing.place(ptap, WIDTH - 0.1, 0.1, rotation=1)
m1(0.1, VSS_RAIL[0], WIDTH - 0.1, VSS_RAIL[1])
ntap = drawing.pcell("ntap1", w="1u", l=f"{WIDTH - 0.6:g}u")
drawing.place(ntap, WIDTH - 0.3, 10.7, rotation=1)
m1(0.3, VDD_RAIL[0], WIDTH - 0.3, VDD_RAIL[1])
drawing.box("NWell", 0.06, NWELL[0], WIDTH - 0.06, NWELL[1])


# Place the load row: MNB, MN3/MN4 as ABBA in 2u/2u fingers, dummy, MN5
# MNB's 2 um gate stands in for the left dummy.
mnb = mos("nmos", 1, 2, 0.4, ROW_LOAD)
loads = mos("nmos", 8, 2, 3.5, ROW_LOAD, ng=4)
load_right = mos("nmos", 2, 2, 13.74, ROW_LOAD)
mn5 = mos("nmos", 4, 2, 16.84, ROW_LOAD, ng=2)
strap_low, strap_high = loads.gate_top, loads.gate_top + 0.3
head_y = (strap_low + strap_high) / 2

# Tie the load dummy to vss, with a bar above that the small NMOS reach
contact_head(load_right.gate_centre(0), head_y)
left, right = load_right.gate(0)
poly(left, load_right.gate_top, right, strap_high)
for index in (0, 1):
    vline(load_right.strip(index), VSS_RAIL[1] - 0.1, head_y)
hline(head_y, 13.6, load_right.strip(1) + 0.08, width=0.26)

# Strap the load gates to d1 at the array's left strip
poly(loads.x, strap_low, loads.gate(3)[1], strap_high)
contact_head(loads.strip(0), head_y)
vline(loads.strip(0), loads.top - 0.1, head_y)
for index in (1, 3):
    vline(loads.strip(index), VSS_RAIL[1] - 0.1, loads.bottom + 0.1)

# Join d1 below the pair: both end strips of the array
for index in (0, 4):
    via1(loads.strip(index), D1_LOW_Y)
track(D1_LOW_Y, loads.strip(0), loads.strip(4))

# Take o1 up from the middle strip
vline(loads.strip(2), loads.top - 0.1, O1_Y)
via1(loads.strip(2), O1_Y)

# Strap MN5's gates to o1 and run its drains on o2
poly(mn5.gate(0)[0], strap_low, mn5.gate(1)[1], strap_high)
mn5_head_x = mn5.gate_centre(0)
contact_head(mn5_head_x, head_y)
via1(mn5_head_x, head_y)
riser(mn5_head_x, head_y, O1_Y)
vline(mn5.strip(1), VSS_RAIL[1] - 0.1, mn5.bottom + 0.1)
for index in (0, 2):
    via1(mn5.strip(index), O2_LOW_Y)
track(O2_LOW_Y, mn5.strip(0), mn5.strip(2))


# Place the rest of the bias branch at the left: MNE over MNB's drain, MPU above MNE
mne = mos("nmos", 0.5, 0.13, 3.2, ROW_N)
mpu = mos("pmos", 0.3, 0.13, 3.2, ROW_P)
vline(mnb.strip(0), VSS_RAIL[1] - 0.1, mnb.bottom + 0.1)
vline(mnb.strip(1), mnb.top - 0.1, 4.55)
hline(4.55, mnb.strip(1) - 0.08, mne.strip(0) + 0.08)

# Bring vbn up from the bottom edge to MNB's gate
vbn_x = mnb.gate_centre(0)
contact_head(vbn_x, head_y)
left, right = mnb.gate(0)
poly(left, mnb.gate_top, right, strap_high)
via1(vbn_x, head_y)
m2(vbn_x - 0.1, 0.3, vbn_x + 0.1, head_y)
pad("vbn", vbn_x - 0.3, 0.0, vbn_x + 0.3, 0.6)

# Share en between MNE and MPU in one poly line, contacted on its left
left, right = mne.gate(0)
poly(left, mne.gate_top, right, mpu.gate_bottom)
en_left_x = 3.3
contact_head(en_left_x, EN_Y)
poly(en_left_x - 0.15, EN_Y - 0.15, right, EN_Y + 0.15)
via1(en_left_x, EN_Y)

# Join pb: MNE and MPU drains up to the mirror's diode strip
vline(mne.strip(1), mne.strip_bottom, mpu.top)
vline(mpu.strip(0), mpu.strip_bottom, VDD_RAIL[0] + 0.1)
pb_y = 8.45


# Place the input pair as ABBA between PMOS dummies
pair_left = mos("pmos", 2, 1, 4.24, ROW_PAIR)
pair = mos("pmos", 8, 1, 6.14, ROW_PAIR, ng=4)
pair_right = mos("pmos", 2, 1, 12.18, ROW_PAIR)
drawing.box("pSD", 2.9, ROW_PAIR - 0.3, WIDTH - 0.2, pair.top + 0.3)

# Tie the pair dummies to vdd through the mirror row
tie_y = pair.gate_top + 0.17
for dummy, up in ((pair_left, 1), (pair_right, 0)):
    contact_head(dummy.gate_centre(0), tie_y)
    left, right = dummy.gate(0)
    poly(left, dummy.gate_top, right, tie_y)
    hline(tie_y, dummy.strip(0) - 0.08, dummy.strip(1) + 0.08, width=0.26)
    for index in (0, 1):
        vline(dummy.strip(index), dummy.top - 0.1, tie_y)
    vline(dummy.strip(up), tie_y, ROW_MIRROR + 0.1 if up == 0 else VDD_RAIL[0] + 0.1)

# Strap the A fingers below and bring ramp_conv from the left edge
a_low, a_high = pair.gate_bottom - 0.48, pair.gate_bottom - 0.18
for index in (0, 3):
    left, right = pair.gate(index)
    poly(left, a_high, right, pair.gate_bottom)
ramp_x = 5.95
poly(ramp_x, a_low, pair.gate(3)[1], a_high)
contact_head(ramp_x, RAMP_Y)
via1(ramp_x, RAMP_Y)
track(RAMP_Y, 0.145, ramp_x)
pad("ramp_conv", 0.0, RAMP_Y - 0.3, 0.6, RAMP_Y + 0.3)

# Strap the B fingers above and bring vint from the left edge
# The strap is 0.4 um tall so the head's Metal1 clears the o1 strip below it.
b_low, b_high = pair.gate_top, pair.gate_top + 0.4
poly(pair.gate(1)[0], b_low, pair.gate(2)[1], b_high)
contact_head(pair.strip(2), VINT_Y)
via1(pair.strip(2), VINT_Y)
track(VINT_Y, 0.145, pair.strip(2))
pad("vint", 0.0, VINT_Y - 0.3, 0.6, VINT_Y + 0.3)

# Join d1 over the pair and drop it beside the A strap to the loads
for index in (0, 4):
    via1(pair.strip(index), D1_HIGH_Y)
track(D1_HIGH_Y, pair.strip(0), pair.strip(4))
vline(pair.strip(4), D1_LOW_Y - 0.145, pair.bottom + 0.1)
via1(pair.strip(4), D1_LOW_Y)

# Take o1 down from the pair's middle strip
vline(pair.strip(2), O1_Y, pair.bottom + 0.1)
via1(pair.strip(2), O1_Y)


# Place the mirror row: MPB, MPT, MP6 as 1u/2u fingers on one pb strap
# Drains on even strips: pb, tail, o2, tail; the odd strips are vdd.
mirror = mos("pmos", 7, 2, 5.04, ROW_MIRROR, ng=7)
m_low, m_high = mirror.gate_bottom - 0.3, mirror.gate_bottom
poly(mirror.x, m_low, mirror.gate(6)[1], m_high)
pb_head_x = mirror.strip(0)
contact_head(pb_head_x, (m_low + m_high) / 2)
vline(pb_head_x, pb_y - 0.08, mirror.bottom + 0.1)
for index in (1, 3, 5, 7):
    vline(mirror.strip(index), mirror.top - 0.1, VDD_RAIL[0] + 0.1)

# Run pb from MPU over to the diode strip
vline(mne.strip(1), mpu.top - 0.1, pb_y)
hline(pb_y, mne.strip(1) - 0.08, pb_head_x + 0.08)

# Take the tail from the mirror's two MPT strips to the pair's sources
for index in (2, 6):
    vline(mirror.strip(index), TAIL_Y - 0.145, mirror.bottom + 0.1)
    via1(mirror.strip(index), TAIL_Y)
for index in (1, 3):
    vline(pair.strip(index), pair.top - 0.1, TAIL_Y + 0.145)
    via1(pair.strip(index), TAIL_Y)
track(TAIL_Y, pair.strip(1), mirror.strip(6))


# Place the enable inverters, MNO and MPO to the right of the pair
inverters = []
for x in (14.5, 15.6):
    lower = mos("nmos", 0.15, 0.13, x - 0.03, ROW_N)
    upper = mos("pmos", 0.3, 0.13, x, ROW_P)
    left, right = lower.gate(0)
    poly(left, lower.gate_top, right, upper.gate_bottom)
    inverters.append((lower, upper))
first, second = inverters
mno = mos("nmos", 0.15, 0.13, 13.0, ROW_N)
mpo = mos("pmos", 0.3, 0.13, 16.94, ROW_P)

# Tie the inverter sources: vss down to the dummy bar, vdd up through the mirror
vline(first[0].strip(1), head_y, first[0].strip_top)
vline(second[0].strip(0), head_y, second[0].strip_top)
vline(first[1].strip(1), first[1].strip_bottom, VDD_RAIL[0] + 0.1)
vline(second[1].strip(0), second[1].strip_bottom, VDD_RAIL[0] + 0.1)

# Join each inverter's drains in one strip
enb_x = (first[0].strip(0) + first[1].strip(0)) / 2
en_x = (second[0].strip(1) + second[1].strip(1)) / 2
vline(enb_x, first[0].strip_bottom, first[1].top)
vline(en_x, second[0].strip_bottom, second[1].top)

# Feed cmp_en from the right edge into the first gate
cmp_en_x = 15.1
contact_head(cmp_en_x, CMP_EN_Y)
poly(first[0].gate(0)[0], CMP_EN_Y - 0.15, cmp_en_x + 0.15, CMP_EN_Y + 0.15)
via1(cmp_en_x, CMP_EN_Y)
track(CMP_EN_Y, cmp_en_x, WIDTH - 0.145)
pad("cmp_en", WIDTH - 0.6, CMP_EN_Y - 0.3, WIDTH, CMP_EN_Y + 0.3)

# Take enb into the second gate and MNO's gate
enb_head_x, enb_y = 15.45, 5.5
contact_head(enb_head_x, enb_y)
poly(enb_head_x - 0.15, enb_y - 0.15, second[0].gate(0)[1], enb_y + 0.15)
hline(enb_y, enb_x, enb_head_x)
mno_head_x, mno_head_y = mno.gate_centre(0), 5.0
contact_head(mno_head_x, mno_head_y)
left, right = mno.gate(0)
poly(left, mno.gate_top, right, mno_head_y)
hline(mno_head_y, mno_head_x, enb_x)

# Tie MNO: vss down to the dummy bar, o1 on its track
vline(mno.strip(1), head_y, mno.strip_top)
via1(mno.strip(0), O1_Y)
m1(mno.strip(0) - 0.105, mno.bottom - 0.15, mno.strip(0) + 0.105, O1_Y + 0.15)
track(O1_Y, loads.strip(2), mn5_head_x)

# Take en to MPO's gate and across to MNE and MPU
mpo_head_x, mpo_head_y = 16.75, 5.95
contact_head(mpo_head_x, mpo_head_y)
left, right = mpo.gate(0)
poly(mpo_head_x - 0.15, mpo_head_y - 0.15, right, mpo_head_y + 0.15)
poly(left, mpo_head_y, right, mpo.gate_bottom)
hline(mpo_head_y, en_x, mpo_head_x)
via1(en_x, EN_Y)
track(EN_Y, en_left_x, en_x)

# Tie MPO to vdd through the mirror's source strip, o2 both ways on its drain
vline(mpo.strip(0), mpo.strip_bottom, ROW_MIRROR + 0.1)
vline(mpo.strip(1), O2_LOW_Y - 0.145, O2_HIGH_Y + 0.145)
via1(mpo.strip(1), O2_LOW_Y)
via1(mpo.strip(1), O2_HIGH_Y)
via1(mirror.strip(4), O2_HIGH_Y)
track(O2_HIGH_Y, mirror.strip(4), mpo.strip(1))


# Place the output inverter at the right edge, sources out through MN5 and the mirror
mn7 = mos("nmos", 0.3, 0.13, 21.19, ROW_N)
mp7 = mos("pmos", 0.6, 0.13, 21.19, ROW_P)
left, right = mn7.gate(0)
poly(left, mn7.gate_top, right, mp7.gate_bottom)
vline(mn7.strip(0), VSS_RAIL[1] - 0.1, mn7.top)
vline(mp7.strip(0), mp7.bottom, VDD_RAIL[0] + 0.1)
vline(mn7.strip(1), mn7.bottom, mp7.top)

# Bring o2 across to the inverter's gate
o2_head_x, o2_y = 21.1, 5.5
contact_head(o2_head_x, o2_y)
poly(o2_head_x - 0.15, o2_y - 0.15, right, o2_y + 0.15)
hline(o2_y, mpo.strip(1), o2_head_x)

# Take cmp to the right edge
cmp_y = 6.05
via1(mn7.strip(1), cmp_y)
track(cmp_y, mn7.strip(1), WIDTH - 0.145)
pad("cmp", WIDTH - 0.6, cmp_y - 0.3, WIDTH, cmp_y + 0.3)


# Put supply pads on the rails
for x in (4.0, 11.0, 18.0):
    via1(x, 0.45, vertical=False)
    pad("vss", x - 0.3, 0.0, x + 0.3, 0.6)
    via1(x, 11.45, vertical=False)
    pad("vdd", x - 0.3, 11.34, x + 0.3, 11.94)

drawing.write(output_path("rajir_comparator"))
