# Rajir core layout

import os, sys; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from draw import Drawing, output_path, PIN_DATATYPE, TEXT_DATATYPE

drawing = Drawing("rajir_core")

SIZE = 68.0
WIDTH = 0.3
CUT = 0.19
LANDING = 0.4
PORT = 0.6

ORIGINS = {
    "rajir_integrator": (0.0, 0.0),
    "rajir_comparator": (14.5, 0.5),
    "rajir_bdi": (0.5, 13.5),
    "rajir_mirror": (0.5, 29.0),
    "rajir_ota": (0.5, 39.8),
    "rajir_hold": (0.0, 0.0),
    "rajir_ibsrc": (38.6, 0.0),
    "rajir_bias": (38.6, 49.2),
}

# Place the leaves and collect their labelled Metal2 pads
pads = {}
for name, (x0, y0) in ORIGINS.items():
    cell = drawing.read(f"build/gds/{name}.gds")
    drawing.place(cell, x0, y0)
    pins = [shape.dbox for shape in cell.shapes(drawing.layer("Metal2", PIN_DATATYPE)).each()]
    for shape in cell.shapes(drawing.layer("Metal2", TEXT_DATATYPE)).each():
        point = pya.DPoint(shape.dtext.x, shape.dtext.y)
        box = next(pin for pin in pins if pin.contains(point))
        pads.setdefault((name, shape.dtext.string), []).append(box.moved(pya.DVector(x0, y0)))
print(f"rajir_core: {len(ORIGINS)} leaves placed, {sum(len(boxes) for boxes in pads.values())} pads found")


def pad(leaf, net, index=0):
    # Centre of a pad in core coordinates; same-named pads count from the left
    boxes = sorted(pads[(f"rajir_{leaf}", net)], key=lambda box: (box.center().x, box.center().y))
    centre = boxes[index].center()
    return centre.x, centre.y


def pad_box(leaf, net):
    return pads[(f"rajir_{leaf}", net)][0]


def m3(y, x1, x2):
    # Horizontal Metal3 reaching half a width past both ends, so end vias are enclosed
    drawing.box("Metal3", min(x1, x2) - WIDTH / 2, y - WIDTH / 2, max(x1, x2) + WIDTH / 2, y + WIDTH / 2)


def m4(x, y1, y2):
    drawing.box("Metal4", x - WIDTH / 2, min(y1, y2) - WIDTH / 2, x + WIDTH / 2, max(y1, y2) + WIDTH / 2)


def cut(layer, x, y):
    drawing.box(layer, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def land(x, y, width=LANDING, height=LANDING):
    # Via2 onto a leaf pad under a Metal3 landing
    cut("Via2", x, y)
    drawing.box("Metal3", x - width / 2, y - height / 2, x + width / 2, y + height / 2)


def via3(x, y):
    cut("Via3", x, y)
    drawing.box("Metal3", x - WIDTH / 2, y - WIDTH / 2, x + WIDTH / 2, y + WIDTH / 2)
    drawing.box("Metal4", x - WIDTH / 2, y - WIDTH / 2, x + WIDTH / 2, y + WIDTH / 2)


def drop(x, y):
    # Land on a pad and rise to Metal4 in one stack
    land(x, y)
    via3(x, y)


def label(layer, name, x, y):
    drawing.top.shapes(drawing.layer(layer, TEXT_DATATYPE)).insert(pya.DText(name, pya.DTrans(pya.DVector(x, y))))


def port_on_pad(leaf, net):
    # Core port in Metal3 right over a leaf pad at the core's edge
    box = pad_box(leaf, net)
    centre = box.center()
    cut("Via2", centre.x, centre.y)
    drawing.pin("Metal3", net, box.left, box.bottom, box.right, box.top)
    return centre.x, centre.y


def port_down(net, x, y):
    # Metal4 from a point straight down to a port on the bottom edge
    m4(x, WIDTH / 2, y)
    drawing.pin("Metal4", net, x - PORT / 2, 0.0, x + PORT / 2, PORT)


def port_up(net, x, y):
    m4(x, y, SIZE - WIDTH / 2)
    drawing.pin("Metal4", net, x - PORT / 2, SIZE - PORT, x + PORT / 2, SIZE)


# Core tracks that follow no pad
OUT_X = 0.2
IN_X = 2.6
VBN_X = 13.9
CMP_X = 37.5
BIAS_VSS_X = 38.9
VSS_STRAP_Y = 39.2
VBN_Y = 48.6
VDD_RIGHT_Y = 48.6
VDD_OTA_Y = 53.0

# in: IB source to the OTA, the injection device and the port on the left edge
source_x, in_y = pad("ibsrc", "in")
land(source_x, in_y)
m3(in_y, WIDTH / 2, source_x)
drawing.pin("Metal3", "in", 0.0, in_y - PORT / 2, PORT, in_y + PORT / 2)
ota_in = pad("ota", "in")
via3(IN_X, in_y)
m4(IN_X, in_y, ota_in[1])
for x, y in (pad("bdi", "in"), ota_in):
    land(x, y)
    m3(y, x, IN_X)
    via3(IN_X, y)

# out: OTA output down the left edge to the injection gate
ota_out, bdi_out = pad("ota", "out"), pad("bdi", "out")
for x, y in (ota_out, bdi_out):
    land(x, y)
    m3(y, OUT_X, x)
    via3(OUT_X, y)
m4(OUT_X, bdi_out[1], ota_out[1])
label("Metal4", "out", OUT_X, (bdi_out[1] + ota_out[1]) / 2)

# x: injection drain to the mirror input
bdi_x, mirror_x = pad("bdi", "x"), pad("mirror", "x")
land(*bdi_x)
m3(bdi_x[1], bdi_x[0], mirror_x[0])
via3(mirror_x[0], bdi_x[1])
m4(mirror_x[0], bdi_x[1], mirror_x[1])
drop(*mirror_x)
label("Metal3", "x", (bdi_x[0] + mirror_x[0]) / 2, bdi_x[1])

# imir: mirror output down to the integrator
mirror_imir, integrator_imir = pad("mirror", "imir"), pad("integrator", "imir")
land(*mirror_imir)
m3(mirror_imir[1], mirror_imir[0], integrator_imir[0])
via3(integrator_imir[0], mirror_imir[1])
m4(integrator_imir[0], integrator_imir[1], mirror_imir[1])
drop(*integrator_imir)
label("Metal3", "imir", (mirror_imir[0] + integrator_imir[0]) / 2, mirror_imir[1])

# vint: integrator output up to the comparator's input
integrator_vint, comparator_vint = pad("integrator", "vint"), pad("comparator", "vint")
drop(*integrator_vint)
m4(integrator_vint[0], integrator_vint[1], comparator_vint[1])
via3(integrator_vint[0], comparator_vint[1])
m3(comparator_vint[1], integrator_vint[0], comparator_vint[0])
land(*comparator_vint)
label("Metal3", "vint", (integrator_vint[0] + comparator_vint[0]) / 2, comparator_vint[1])

# vbn: bias to the comparator, the injection device and the OTA on one column
comparator_vbn, bdi_vbn, ota_vbn = pad("comparator", "vbn"), pad("bdi", "vbn"), pad("ota", "vbn")
for x, y in (comparator_vbn, bdi_vbn, ota_vbn):
    land(x, y)
    m3(y, x, VBN_X)
    via3(VBN_X, y)
m4(VBN_X, comparator_vbn[1], ota_vbn[1])
bias_vbn = pad("bias", "vbn")
via3(VBN_X, VBN_Y)
m3(VBN_Y, VBN_X, bias_vbn[0])
via3(bias_vbn[0], VBN_Y)
m4(bias_vbn[0], VBN_Y, bias_vbn[1])
drop(*bias_vbn)
label("Metal4", "vbn", VBN_X, (bdi_vbn[1] + ota_vbn[1]) / 2)

# vbpc: bias down over the IB source and across to the mirror
bias_vbpc, mirror_vbpc = pad("bias", "vbpc"), pad("mirror", "vbpc")
drop(*bias_vbpc)
m4(bias_vbpc[0], mirror_vbpc[1], bias_vbpc[1])
via3(bias_vbpc[0], mirror_vbpc[1])
m3(mirror_vbpc[1], mirror_vbpc[0], bias_vbpc[0])
land(*mirror_vbpc)
label("Metal3", "vbpc", (mirror_vbpc[0] + bias_vbpc[0]) / 2, mirror_vbpc[1])

# hold: up from the hold pad, then west to the OTA, crossing no control line
# The landing is narrow because the hold leaf's own stack sits 0.1 um right of the pad.
hold_pad, ota_hold = pad("hold", "hold"), pad("ota", "hold")
land(*hold_pad, width=WIDTH, height=0.5)
via3(*hold_pad)
m4(hold_pad[0], hold_pad[1], ota_hold[1])
via3(hold_pad[0], ota_hold[1])
m3(ota_hold[1], ota_hold[0], hold_pad[0])
land(*ota_hold)
label("Metal3", "hold", (ota_hold[0] + hold_pad[0]) / 2, ota_hold[1])

# Control ports on the bottom edge
for leaf, net in (("comparator", "ramp_conv"), ("bdi", "acq_en"), ("bdi", "acq"), ("hold", "phi_b"),
                  ("hold", "ramp_bias"), ("comparator", "cmp_en")):
    x, y = pad(leaf, net)
    drop(x, y)
    port_down(net, x, y)

# cmp leaves the comparator's edge beside cmp_en, so it steps out into the gap first
cmp_x, cmp_y = pad("comparator", "cmp")
land(cmp_x, cmp_y)
m3(cmp_y, cmp_x, CMP_X)
via3(CMP_X, cmp_y)
port_down("cmp", CMP_X, cmp_y)

# Ports right over the pads that already sit on the bottom edge
for leaf, net in (("integrator", "int_rst"), ("integrator", "int_en"), ("ibsrc", "ibsec[0]"),
                  ("ibsrc", "ibsec[1]"), ("ibsrc", "ibsec[2]"), ("ibsrc", "ibsec[3]")):
    port_on_pad(leaf, net)

# Control ports on the top and right edges
for leaf, net in (("ota", "ota_en"), ("bias", "iamp")):
    x, y = pad(leaf, net)
    drop(x, y)
    port_up(net, x, y)
ibref_x, ibref_y = pad("ibsrc", "ibref")
land(ibref_x, ibref_y)
m3(ibref_y, ibref_x, SIZE - WIDTH / 2)
drawing.pin("Metal3", "ibref", SIZE - PORT, ibref_y - PORT / 2, SIZE, ibref_y + PORT / 2)

# vss: integrator pad up the left side to the injection device's row
vss_left = port_on_pad("integrator", "vss")
via3(*vss_left)
bdi_vss = [pad("bdi", "vss", k) for k in range(3)]
m4(vss_left[0], vss_left[1], bdi_vss[0][1])
via3(vss_left[0], bdi_vss[0][1])
m3(bdi_vss[0][1], vss_left[0], bdi_vss[1][0])
for x, y in bdi_vss[:2]:
    land(x, y)

# vss: trunk from that row over the mirror to the OTA's row
ota_vss = [pad("ota", "vss", k) for k in range(3)]
trunk_x = bdi_vss[0][0]
via3(trunk_x, bdi_vss[0][1])
m4(trunk_x, bdi_vss[0][1], ota_vss[0][1])
via3(trunk_x, ota_vss[0][1])
m3(ota_vss[0][1], trunk_x, ota_vss[2][0])
for x, y in ota_vss:
    land(x, y)

# vss: strap below L2 from the hold pad to the bias and the IB source; the hold pad reaches
# the left side through the comparator's row and the injection device's rail
hold_vss, bias_vss, ibsrc_vss = pad("hold", "vss"), pad("bias", "vss"), pad("ibsrc", "vss")
m3(VSS_STRAP_Y, hold_vss[0], ibsrc_vss[0])
for x in (hold_vss[0], BIAS_VSS_X, ibsrc_vss[0]):
    via3(x, VSS_STRAP_Y)
land(*bias_vss)
m3(bias_vss[1], BIAS_VSS_X, bias_vss[0])
via3(BIAS_VSS_X, bias_vss[1])
m4(BIAS_VSS_X, VSS_STRAP_Y, bias_vss[1])
drop(*ibsrc_vss)
m4(ibsrc_vss[0], ibsrc_vss[1], VSS_STRAP_Y)

# vss: hold pad down to the comparator's row, which takes the injection device's last pad
comparator_vss = [pad("comparator", "vss", k) for k in range(3)]
drop(*hold_vss)
m4(hold_vss[0], comparator_vss[0][1], hold_vss[1])
via3(hold_vss[0], comparator_vss[0][1])
m3(comparator_vss[0][1], comparator_vss[0][0], hold_vss[0])
for x, y in comparator_vss:
    land(x, y)
drop(*bdi_vss[2])
m4(bdi_vss[2][0], comparator_vss[0][1], bdi_vss[2][1])
via3(bdi_vss[2][0], comparator_vss[0][1])

# vdd: integrator pad up the left side through the injection device's and mirror's rows
vdd_left = port_on_pad("integrator", "vdd")
via3(*vdd_left)
m4(vdd_left[0], vdd_left[1], VDD_OTA_Y)
bdi_vdd = [pad("bdi", "vdd", k) for k in range(3)]
mirror_vdd = [pad("mirror", "vdd", k) for k in range(2)]
hold_vdd = pad("hold", "vdd")
via3(vdd_left[0], bdi_vdd[0][1])
m3(bdi_vdd[0][1], vdd_left[0], bdi_vdd[1][0])
for x, y in bdi_vdd[:2]:
    land(x, y)
via3(vdd_left[0], mirror_vdd[0][1])
m3(mirror_vdd[0][1], vdd_left[0], hold_vdd[0])
for x, y in mirror_vdd:
    land(x, y)
drop(*bdi_vdd[2])
m4(bdi_vdd[2][0], bdi_vdd[2][1], mirror_vdd[0][1])
via3(bdi_vdd[2][0], mirror_vdd[0][1])

# vdd: over the OTA's top edge
ota_vdd = [pad("ota", "vdd", k) for k in range(2)]
via3(vdd_left[0], VDD_OTA_Y)
m3(VDD_OTA_Y, vdd_left[0], ota_vdd[1][0])
for x, y in ota_vdd:
    drop(x, y)
    m4(x, y, VDD_OTA_Y)
    via3(x, VDD_OTA_Y)

# vdd: hold pad down to the comparator's row, which runs on to the IB source
comparator_vdd = [pad("comparator", "vdd", k) for k in range(3)]
ibsrc_vdd, bias_vdd = pad("ibsrc", "vdd"), pad("bias", "vdd")
drop(*hold_vdd)
via3(hold_vdd[0], mirror_vdd[0][1])
m4(hold_vdd[0], comparator_vdd[0][1], hold_vdd[1])
via3(hold_vdd[0], comparator_vdd[0][1])
m3(comparator_vdd[0][1], comparator_vdd[0][0], ibsrc_vdd[0])
for x, y in comparator_vdd:
    land(x, y)
via3(ibsrc_vdd[0], comparator_vdd[0][1])

# vdd: IB source pad up to the bias
drop(*ibsrc_vdd)
m4(ibsrc_vdd[0], ibsrc_vdd[1], VDD_RIGHT_Y)
via3(ibsrc_vdd[0], VDD_RIGHT_Y)
m3(VDD_RIGHT_Y, ibsrc_vdd[0], bias_vdd[0])
via3(bias_vdd[0], VDD_RIGHT_Y)
m4(bias_vdd[0], VDD_RIGHT_Y, bias_vdd[1])
drop(*bias_vdd)

drawing.write(output_path("rajir_core"))
