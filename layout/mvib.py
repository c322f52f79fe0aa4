# Multivibrator core layout
import os

import pya

LIBRARY = "SG13_dev"
GDS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "mvib.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "NWell": (31, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0),
    "Metal5": (67, 0), "TopMetal1": (126, 0),
}

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("mvib")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


# drawing helpers
def pcell(name, **params):
    cell = layout.create_cell(name, LIBRARY, params)
    assert cell is not None, f"{name} PCell not created; is KLAYOUT_PATH set?"
    return cell


def place(cell, x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90, x, y) if mirror else pya.DTrans(x, y)
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(x, y, bottom, upper, columns=1, rows=1):
    cell = pcell("via_stack", b_layer=bottom, t_layer=upper,
                 vn_columns=columns, vn_rows=rows, vt1_columns=1, vt1_rows=1)
    place(cell, x, y)


def label(name, text, x, y):
    number = LAYERS[name]
    index = layout.layer(number[0], 25)
    top.shapes(index).insert(pya.DText(text, pya.DTrans(x, y)))


def hwire(name, x1, x2, y, width):
    rect(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    rect(name, x - width / 2, y1, x + width / 2, y2)


def mos_columns(x0, length, fingers):
    pitch = length + 0.38
    return [round(x0 + 0.15 + pitch * k, 3) for k in range(fingers + 1)]


def mos_fingers(x0, length, fingers):
    pitch = length + 0.38
    return [round(x0 + 0.34 + pitch * j, 3) for j in range(fingers)]


FINGER = 5.0
BAR = 0.3


# join every finger of one gate with a bar over their ends
def end_bar(x0, y0, length, fingers, top_side=True):
    left = mos_fingers(x0, length, fingers)[0]
    right = mos_fingers(x0, length, fingers)[-1] + length
    if top_side:
        rect("GatPoly", left, y0 + FINGER + 0.18, right, y0 + FINGER + 0.18 + BAR)
        return y0 + FINGER + 0.18 + BAR / 2
    rect("GatPoly", left, y0 - 0.18 - BAR, right, y0 - 0.18)
    return y0 - 0.18 - BAR / 2


# widen a dummy finger's end into a contact pad
def dummy_contact(x, y_end, up, length=0.5):
    if up:
        rect("GatPoly", x, y_end - 0.05, x + length, y_end + 0.4)
        return x + length / 2, y_end + 0.25
    rect("GatPoly", x, y_end - 0.4, x + length, y_end + 0.05)
    return x + length / 2, y_end - 0.25


print("placing the lower pair")

# place the lower pair: two rows of eight finger pairs in a checkerboard, a dummy at each end
ARRAY_X0 = -8.07
ARRAY_L = 0.5
ARRAY_NG = 18
ROWS = [17.0, 24.0]
array = pcell("nmos", w=f"{ARRAY_NG * FINGER:g}u", l="0.5u", ng=str(ARRAY_NG))
columns = mos_columns(ARRAY_X0, ARRAY_L, ARRAY_NG)
fingers = mos_fingers(ARRAY_X0, ARRAY_L, ARRAY_NG)
for y in ROWS:
    place(array, ARRAY_X0, y)


def pair_device(row, k):
    return "M3" if (k + row) % 2 == 0 else "M4"


# assign the tracks inside each row
track = {}
for row, y in enumerate(ROWS):
    track[("VS", row)] = y + 0.8
    track[("SL", row)] = y + 2.5
    track[("SR", row)] = y + 4.2

# gate M3 from a bar above each row and M4 from a bar below, so G3 and G4 are drawn alike
bar_y = {}
for row, y in enumerate(ROWS):
    bar_y[("G3", row)] = y + FINGER + 0.55
    bar_y[("G4", row)] = y - 0.55
    for device, net in (("M3", "G3"), ("M4", "G4")):
        pairs = [k for k in range(8) if pair_device(row, k) == device]
        own = [fingers[j] for k in pairs for j in (2 * k + 1, 2 * k + 2)]
        bar = bar_y[(net, row)]
        rect("GatPoly", min(own), bar - BAR / 2, max(own) + ARRAY_L, bar + BAR / 2)
        for x in own:
            if net == "G3":
                rect("GatPoly", x, y + FINGER, x + ARRAY_L, bar)
            else:
                rect("GatPoly", x, bar, x + ARRAY_L, y)
        contacts = [columns[2 * k + 2] for k in pairs]
        for x in contacts:
            via(x, bar, "GatPoly", "Metal1", 2, 1)
        hwire("Metal1", min(contacts) - 0.3, max(contacts) + 0.3, bar, 0.16)

        # leave the bar at its outer end on Metal2, past the dummy, to the riser
        end_x = max(contacts) if net == "G3" else min(contacts)
        via(end_x, bar, "Metal1", "Metal2")
        riser = 8.7 if net == "G3" else -8.7
        hwire("Metal2", end_x, riser + (0.2 if net == "G3" else -0.2), bar, 0.4)
    for k in range(8):
        net = "SL" if pair_device(row, k) == "M3" else "SR"
        via(columns[2 * k + 2], track[(net, row)], "Metal1", "Metal2")
    for k in [0, 18] + list(range(1, 18, 2)):
        via(columns[k], track[("VS", row)], "Metal1", "Metal2")
    for net in ("VS", "SL", "SR"):
        hwire("Metal2", columns[0] - 0.15, columns[-1] + 0.15, track[(net, row)], 0.4)

    # tie each dummy's gate to VS, which its source and drain already are, away from the bars
    for j, k in ((0, 0), (ARRAY_NG - 1, ARRAY_NG)):
        x = fingers[j]
        below = (row == 0) == (j == 0)
        if below:
            cx, cy = dummy_contact(x, y - 0.18, up=False)
            strip_end = y
        else:
            cx, cy = dummy_contact(x, y + FINGER + 0.18, up=True)
            strip_end = y + FINGER
        via(cx, cy, "GatPoly", "Metal1")
        outer = columns[k] - 0.08 if k == 0 else columns[k] + 0.08
        hwire("Metal1", cx, outer, cy, 0.26)
        rect("Metal1", columns[k] - 0.08, cy - 0.13, columns[k] + 0.08, strip_end)
g3_y = bar_y[("G3", 0)]
g4_y = [bar_y[("G4", 0)]]

print("placing the switches and the upper pair")

# place the drain switches MT3/MT4 on one EN bar
MT_Y = 32.2
MT_L = 0.13
mt = pcell("nmos", w="30u", l="0.13u", ng="6")
mt_width = 6 * 0.51 + 0.3
place(mt, 0.4, MT_Y)
place(mt, -0.4 - mt_width, MT_Y)
mt_columns = {"R": mos_columns(0.4, MT_L, 6), "L": mos_columns(-0.4 - mt_width, MT_L, 6)}
rect("GatPoly", mos_fingers(-0.4 - mt_width, MT_L, 6)[0], MT_Y + FINGER + 0.18,
     mos_fingers(0.4, MT_L, 6)[-1] + MT_L, MT_Y + FINGER + 0.18 + BAR)
en_y = MT_Y + FINGER + 0.18 + BAR / 2
for x in (-2.335, 2.335):
    via(x, en_y, "GatPoly", "Metal1", 2, 1)
    via(x, en_y, "Metal1", "Metal2")
hwire("Metal1", -2.7, 2.7, en_y, 0.16)
hwire("Metal2", -2.7, 2.7, en_y, 0.4)
label("Metal2", "EN", 0, en_y)
MT_SOURCE = MT_Y + 0.8
MT_DRAIN = MT_Y + 4.2
for side in ("L", "R"):
    cols = mt_columns[side]
    for k, x in enumerate(cols):
        via(x, MT_SOURCE if k % 2 == 0 else MT_DRAIN, "Metal1", "Metal2")
    hwire("Metal2", cols[0] - 0.15, cols[-1] + 0.15, MT_SOURCE, 0.4)
for s, net in ((-1, "SL"), (1, "SR")):
    hwire("Metal2", s * 1.0, s * 5.2, MT_DRAIN, 0.4)

    # drop the switch sources to the lower pair's drains
    vwire("Metal3", s * 2.1, track[(net, 0)] - 0.2, MT_SOURCE + 0.2, 0.4)
    for row in range(2):
        via(s * 2.1, track[(net, row)], "Metal2", "Metal3")
    via(s * 2.1, MT_SOURCE, "Metal2", "Metal3")

# place the upper pair as four units of two fingers, M1 M2 M1 M2
UNIT_Y = 38.8
UNIT_L = 0.13
unit = pcell("nmos", w="10u", l="0.13u", ng="2")
unit_x0 = [-3.66, -1.66, 0.34, 2.34]
for x0 in unit_x0:
    place(unit, x0, UNIT_Y)
VL_Y = UNIT_Y + 0.5
VR_Y = UNIT_Y + 1.6
D1_Y = UNIT_Y + 3.1
D2_Y = UNIT_Y + 4.4
gate_y = UNIT_Y + FINGER + 0.18 + BAR / 2
for u, x0 in enumerate(unit_x0):
    cols = mos_columns(x0, UNIT_L, 2)
    m1 = u % 2 == 0
    source_y = VL_Y if m1 else VR_Y
    via(cols[0], source_y, "Metal1", "Metal2")
    via(cols[2], source_y, "Metal1", "Metal2")
    via(cols[1], D1_Y if m1 else D2_Y, "Metal1", "Metal2")
    end_bar(x0, UNIT_Y, UNIT_L, 2)
    xc = cols[1]
    via(xc, gate_y, "GatPoly", "Metal1", 2, 1)
    via(xc, gate_y, "Metal1", "Metal3")
    rect("Metal2", xc - 0.2, gate_y - 0.2, xc + 0.2, gate_y + 0.2)
    target = D2_Y if m1 else D1_Y
    via(xc, target, "Metal2", "Metal3")
    vwire("Metal3", xc, target - 0.1, gate_y + 0.1, 0.2)
hwire("Metal2", -5.2, 1.66, VL_Y, 0.4)
hwire("Metal2", -1.66, 5.2, VR_Y, 0.4)
hwire("Metal2", -6.7, 3.15, D1_Y, 0.4)
hwire("Metal2", -3.15, 6.7, D2_Y, 0.4)
label("Metal2", "D1", -5.0, D1_Y)
label("Metal2", "D2", 5.0, D2_Y)

# tie a dummy at each end of the upper pair to VSS
dummy = pcell("nmos", w="5u", l="0.13u", ng="1")
for s in (-1, 1):
    x0 = s * 5.0 - 0.405
    place(dummy, x0, UNIT_Y)
    cols = mos_columns(x0, UNIT_L, 1)
    cx = mos_fingers(x0, UNIT_L, 1)[0]
    rect("GatPoly", cx, UNIT_Y + FINGER, cx + UNIT_L, UNIT_Y + FINGER + 0.2)
    rect("GatPoly", cx - 0.085, UNIT_Y + FINGER + 0.18, cx + 0.215, UNIT_Y + FINGER + 0.48)
    via(cx + 0.065, gate_y, "GatPoly", "Metal1")
    rect("Metal1", cols[0] - 0.08, UNIT_Y + FINGER - 0.3, cols[1] + 0.08, gate_y + 0.08)
    rect("Metal1", cols[0] - 0.08, gate_y, cols[1] + 0.08, 45.5)

print("placing the ties")

# ring the NMOS block with substrate ties, with one more strap between the pair and the switches
TAP = 0.6
ring = {
    "bottom": (-9.8, 14.6, 9.8, 14.6 + TAP),
    "top": (-9.8, 45.2, 9.8, 45.2 + TAP),
    "left": (-9.8, 15.5, -9.8 + TAP, 44.9),
    "right": (9.8 - TAP, 15.5, 9.8, 44.9),
    "middle": (-8.6, 30.6, 8.6, 30.6 + TAP),
}
for x1, y1, x2, y2 in ring.values():
    tap = pcell("ptap1", w=f"{x2 - x1:.3f}u", l=f"{y2 - y1:.3f}u")
    place(tap, x1, y1)

# close the implant at the ring's corners
for s in (-1, 1):
    rect("pSD", s * 9.83, 14.57, s * 9.17, 45.83)
hwire("Metal1", -9.5, -8.6, 30.9, 0.4)
hwire("Metal1", 8.6, 9.5, 30.9, 0.4)
label("Metal1", "VSS", 0, 45.5)

print("placing the header and the loads")

# place the header with its NWell ties, just above the loads
LOAD_Y = 47.5
LOAD_L = 62.0
HEAD_Y = LOAD_Y + LOAD_L + 1.7
header = pcell("pmos", w="120u", l="0.13u", ng="24")
place(header, -6.27, HEAD_Y)
head_columns = mos_columns(-6.27, 0.13, 24)
TOP_Y = HEAD_Y + 0.6
VDD_Y = HEAD_Y + 4.1
for k, x in enumerate(head_columns):
    via(x, VDD_Y if k % 2 == 0 else TOP_Y, "Metal1", "Metal2")
enb_y = end_bar(-6.27, HEAD_Y, 0.13, 24)
for x in (-4.59, -1.53, 1.53, 4.59):
    via(x, enb_y, "GatPoly", "Metal1", 2, 1)
    via(x, enb_y, "Metal1", "Metal2")
hwire("Metal1", -4.9, 4.9, enb_y, 0.16)
hwire("Metal2", -4.9, 4.9, enb_y, 0.4)
label("Metal2", "ENB", 0, enb_y)
hwire("Metal2", -6.7, 6.7, TOP_Y, 0.4)
hwire("Metal2", -8.0, 8.0, VDD_Y, 0.8)
label("Metal2", "VDD", 0, VDD_Y)
ntap = pcell("ntap1", w="1u", l="5u")
for x0 in (-8.0, 7.0):
    place(ntap, x0, HEAD_Y)
    via(x0 + 0.5, VDD_Y, "Metal1", "Metal2")
rect("NWell", -8.24, HEAD_Y - 0.31, 8.24, HEAD_Y + FINGER + 0.31)

# run the loads XRL1/XRL2 from TOP down to D1/D2
load = pcell("rsil", w="1.5u", l=f"{LOAD_L}u")
for s in (-1, 1):
    place(load, s * 6.5 - 0.75, LOAD_Y)
    via(s * 6.5, LOAD_Y - 0.2, "Metal1", "Metal2")
    vwire("Metal2", s * 6.5, D1_Y if s < 0 else D2_Y, LOAD_Y - 0.1, 0.4)
    via(s * 6.5, LOAD_Y + LOAD_L + 0.2, "Metal1", "Metal2")
    vwire("Metal2", s * 6.5, LOAD_Y + LOAD_L + 0.1, TOP_Y + 0.2, 0.4)

print("placing the gate bias and the cross capacitors")

# fold the gate bias XRG3/XRG4 into five segments, G3/G4 below and NB joined on top
GATE_RES_Y = 50.0
SEGMENT = 36.16
gate_res = pcell("rsil", w="0.5u", l=f"{SEGMENT}u", NumberOfSegments="5",
                 SegmentConnection="Serial", SegmentSpacing="0.8u")
place(gate_res, -5.0, GATE_RES_Y)
place(gate_res, 5.0, GATE_RES_Y, mirror=True)
nb_y = GATE_RES_Y + SEGMENT + 0.2
hwire("Metal1", -1.8, 1.8, nb_y, 0.26)
label("Metal1", "NB", 0, nb_y)
for s, name in ((-1, "G4"), (1, "G3")):
    via(s * 4.75, GATE_RES_Y - 0.2, "Metal1", "Metal2")
    hwire("Metal2", s * 4.6, s * 8.9, GATE_RES_Y - 0.2, 0.4)
    via(s * 8.7, GATE_RES_Y - 0.2, "Metal2", "Metal3")
    bottom = g4_y[0] if name == "G4" else g3_y
    vwire("Metal3", s * 8.7, bottom - 0.2, GATE_RES_Y, 0.4)
    label("Metal3", name, s * 8.7, 40.0)
for row in range(2):
    via(-8.7, bar_y[("G4", row)], "Metal2", "Metal3")
    via(8.7, bar_y[("G3", row)], "Metal2", "Metal3")

# place the cross capacitors, G4 to VL on the left and G3 to VR on the right
CROSS = 8.2
CROSS_Y = 26.0
cross = pcell("cmim", w=f"{CROSS}u", l=f"{CROSS}u")
for s in (-1, 1):
    x0 = -10.8 - CROSS if s < 0 else 10.8
    place(cross, x0, CROSS_Y)
    via(s * 8.7, 30.0, "Metal3", "TopMetal1", 2, 2)
    plate_edge = x0 + CROSS - 0.6 if s < 0 else x0 + 0.6
    hwire("TopMetal1", s * 8.7, plate_edge, 30.0, 1.64)

print("placing the varactors and their couplings")

# place the coupling capacitors with their top plates on VL/VR
COUPLE = 50.0
COUPLE_Y = 13.0
couple = pcell("cmim", w=f"{COUPLE}u", l=f"{COUPLE}u")
VAR_Y = 2.0
VSS_Y = -1.2
var = pcell("nmos", w="260u", l="0.5u", ng="52")
var_width = 52 * 0.88 + 0.3
return_res = pcell("rsil", w="0.5u", l="36.4u")
SIDE = {-1: ("VL", "XL", "RETL"), 1: ("VR", "XR", "RETR")}
for s in (-1, 1):
    node, inner, ret = SIDE[s]
    x_couple = -22.0 - COUPLE if s < 0 else 22.0
    place(couple, x_couple, COUPLE_Y)

    # carry the timing node from the rows to both plates
    x_stack = s * 5.0
    y_stack = 37.9
    vwire("Metal3", x_stack, MT_DRAIN - 0.2, (VL_Y if s < 0 else VR_Y) + 0.2, 0.4)
    via(x_stack, MT_DRAIN, "Metal2", "Metal3")
    via(x_stack, VL_Y if s < 0 else VR_Y, "Metal2", "Metal3")
    via(x_stack, y_stack, "Metal3", "TopMetal1", 2, 2)
    near = x_couple + COUPLE - 1.0 if s < 0 else x_couple + 1.0
    hwire("TopMetal1", x_stack, near, y_stack, 1.64)
    label("TopMetal1", node, s * 15.0, y_stack)
    cross_inner = -10.8 if s < 0 else 10.8
    hwire("Metal5", x_stack, cross_inner + s * 0.3, y_stack, 0.6)
    vwire("Metal5", cross_inner + s * 0.3, CROSS_Y + CROSS, y_stack + 0.3, 0.6)

    # place the varactor below its coupling capacitor
    x_var = -47.0 - var_width / 2 if s < 0 else 47.0 - var_width / 2
    place(var, x_var, VAR_Y)
    var_columns = mos_columns(x_var, 0.5, 52)
    inner_y = VAR_Y + 4.2
    for x in var_columns:
        via(x, inner_y, "Metal1", "Metal2")
    vctl_y = end_bar(x_var, VAR_Y, 0.5, 52, top_side=False)
    for x in var_columns[1:-1:4]:
        via(x, vctl_y, "GatPoly", "Metal1", 2, 1)
        via(x, vctl_y, "Metal1", "Metal2")
    hwire("Metal1", var_columns[1] - 0.3, var_columns[-2] + 0.3, vctl_y, 0.16)
    x_ret = -75.0 if s < 0 else 74.5
    hwire("Metal2", min(var_columns[0] - 0.15, x_ret + 0.05), max(var_columns[-1] + 0.15, x_ret + 0.45),
          inner_y, 0.4)
    for x in var_columns[2:-1:8]:
        via(x, inner_y, "Metal2", "Metal5", 2, 2)
        vwire("Metal5", x, inner_y - 0.3, COUPLE_Y - 0.3, 1.0)

    # place the return resistor beside the capacitor
    place(return_res, x_ret, VAR_Y + 2.0)
    via(x_ret + 0.25, VAR_Y + 1.8, "Metal1", "Metal2")
    vwire("Metal2", x_ret + 0.25, VAR_Y + 1.6, inner_y, 0.4)
    ret_y = VAR_Y + 2.0 + 36.4 + 0.2
    hwire("Metal1", x_ret + 0.02, x_ret + 0.48, ret_y, 0.26)
    label("Metal1", ret, x_ret + 0.25, ret_y)

    # tie the substrate on both sides of the varactor
    for y_tap in (VAR_Y - 1.6, VAR_Y + FINGER + 0.6):
        tap = pcell("ptap1", w=f"{var_width:.2f}u", l="0.6u")
        place(tap, x_var, y_tap)
    x_tie = x_var - 0.5 if s < 0 else x_var + var_width + 0.5
    vwire("Metal1", x_tie, VSS_Y, VAR_Y + FINGER + 1.2, 0.4)
    for y_tap in (VAR_Y - 1.3, VAR_Y + FINGER + 0.9):
        hwire("Metal1", x_tie - 0.2 * s, x_tie + 0.8 * -s, y_tap, 0.4)

# run the shared VCTL and VSS straps along the bottom
hwire("Metal2", -70.0, 70.0, VAR_Y - 0.33, 0.4)
label("Metal2", "VCTL", 0, VAR_Y - 0.33)
hwire("Metal1", -71.0, 71.0, VSS_Y, 0.6)
for s in (-1, 1):
    vwire("Metal1", s * 9.5, VSS_Y, 45.8, 0.6)

print("placing the source resistor")

# place the shared source resistor XRS below the array
source_res = pcell("rsil", w="4u", l="12u")
place(source_res, -2.0, 0.0)
via(0, 12.2, "Metal1", "Metal3", 4, 1)
rect("Metal1", -1.98, VSS_Y, 1.98, -0.07)
vwire("Metal3", 0, 12.0, track[("VS", 1)] + 0.2, 1.6)
for row in range(2):
    via(0, track[("VS", row)], "Metal2", "Metal3", 4, 1)

layout.write(GDS)
print(f"wrote {GDS}")

# draw a picture of the cell when klayout is given -rd png=PATH
picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(GDS, True)
    properties = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(picture, 900, 760)
    print(f"wrote {picture}")
