# Quad and tails, common centroid
import os

import pya

# device sizes of circuits/quad.sp
BIG_W = 179.2
BIG_L = 0.5
BIG_NG = 32
SMALL_W = 44.8
SMALL_L = 0.5
SMALL_NG = 8
TAIL_W = 80.0
TAIL_L = 0.13
TAIL_NG = 16
RES_W = 2.0
RES_L = 140.0
RES_SEGMENTS = 8
DUMMY_NG = 2

# drawing rules of this cell, in um
GRID = 0.005
TIE = 0.6
TIE_GAP = 0.5
DEVICE_GAP = 0.6
TRACK = 0.5
TRUNK = 0.3
JOG = 0.36
SLOT = 0.7
RAIL = 0.6
SEGMENT_PITCH = RES_W + 1.0
CENTRE = 1.2

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "quad.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("quad")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0),
          "Metal3": (30, 0), "Metal4": (50, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
label_layer = {name: layout.layer(number[0], 25) for name, number in LAYERS.items() if name.startswith("Metal")}

pcells = {}


def pcell(name, **parameters):
    key = (name, tuple(sorted(parameters.items())))
    if key not in pcells:
        cell = layout.create_cell(name, "SG13_dev", parameters)
        assert cell is not None, f"SG13_dev {name} not created; is KLAYOUT_PATH set?"
        pcells[key] = cell
    return pcells[key]


def um(value):
    return f"{value:.4g}u"


def nmos(width, length, fingers):
    return pcell("nmos", w=um(width), l=um(length), ng=str(fingers))


def via(bottom, top_layer, columns=1, rows=1):
    return pcell("via_stack", b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)


def snap(value):
    return round(value / GRID) * GRID


def boxes(cell, name):
    return sorted((shape.dbbox() for shape in cell.shapes(layer[name]).each()), key=lambda box: box.left)


class Frame:
    """One quarter of the array: x runs outward from the centre line, y away from the middle."""

    def __init__(self, sx, sy):
        self.sx, self.sy = sx, sy
        self.trans = {(1, 1): pya.DTrans.R0, (-1, 1): pya.DTrans.M90,
                      (1, -1): pya.DTrans.M0, (-1, -1): pya.DTrans.R180}[(sx, sy)]

    def rect(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        top.shapes(layer[name]).insert(pya.DTrans(self.trans) * box)

    def place(self, cell, x, y):
        trans = pya.DTrans(self.trans) * pya.DTrans(snap(x), snap(y))
        top.insert(pya.DCellInstArray(cell.cell_index(), trans))


middle = Frame(1, 1)


class Device:
    """An nmos PCell placed in a row, with its strips and fingers in frame coordinates."""

    def __init__(self, cell, x, y):
        self.cell, self.x, self.y = cell, x, y
        active = max(boxes(cell, "Activ"), key=lambda box: box.area())
        self.left, self.right = x + active.left, x + active.right
        self.bottom, self.top = y + active.bottom, y + active.top
        self.strips = [x + box.center().x for box in boxes(cell, "Metal1")]
        self.fingers = [x + box.center().x for box in boxes(cell, "GatPoly")]

    @property
    def sources(self):
        return self.strips[0::2]

    @property
    def drains(self):
        return self.strips[1::2]


def place_row(frame, x, y, cells):
    row = []
    for cell in cells:
        active = max(boxes(cell, "Activ"), key=lambda box: box.area())
        device = Device(cell, snap(x - active.left), snap(y))
        frame.place(cell, device.x, y)
        row.append(device)
        x = device.right + DEVICE_GAP
    return row


def gate_strap(frame, device, bus=False):
    # poly bar 0.18 beyond Activ, one contact a finger
    y = device.bottom
    frame.rect("GatPoly", device.fingers[0] - 0.15, y - 0.50, device.fingers[-1] + 0.15, y - 0.18)
    contact = via("GatPoly", "Metal1")
    for finger in device.fingers:
        frame.place(contact, finger, y - 0.34)
    frame.rect("Metal1", device.fingers[0] - 0.2, y - 0.75, device.fingers[-1] + 0.2, y - 0.22)
    if bus:
        stack = via("Metal1", "Metal2")
        for finger in device.fingers:
            frame.place(stack, finger, y - 0.60)


def tie_dummy(frame, device, tie_x=None):
    # join gate, drain and source below and above the Activ
    first, last = device.strips[0] - 0.08, device.strips[-1] + 0.08
    frame.rect("Metal1", first, device.bottom - 0.5, last, device.bottom + 0.05)
    frame.rect("Metal1", first, device.top - 0.05, last, device.top + 0.3)
    if tie_x is not None:
        frame.rect("Metal1", min(first, tie_x), device.top, max(last, tie_x), device.top + 0.3)
        frame.rect("Metal1", min(first, tie_x), device.bottom - 0.5, max(last, tie_x), device.bottom - 0.2)


def track(frame, x1, x2, y, name="Metal2", height=TRACK):
    frame.rect(name, x1, y - height / 2, x2, y + height / 2)


def taps(frame, device_strips, y):
    stack = via("Metal1", "Metal2", 1, 2)
    for x in device_strips:
        frame.place(stack, x, y)


# per quarter
assert BIG_NG % 2 == SMALL_NG % 2 == TAIL_NG % 2 == 0, "every device is split over two quarters"
assert RES_SEGMENTS % 4 == 0, "each resistor half needs an even number of segments"
big_cell = nmos(BIG_W / 2, BIG_L, BIG_NG // 2)
small_cell = nmos(SMALL_W / 2, SMALL_L, SMALL_NG // 2)
tail_cell = nmos(TAIL_W / 2, TAIL_L, TAIL_NG // 2)
quad_dummy = nmos(DUMMY_NG * BIG_W / BIG_NG, BIG_L, DUMMY_NG)
tail_dummy = nmos(DUMMY_NG * TAIL_W / TAIL_NG, TAIL_L, DUMMY_NG)
resistor = pcell("rsil", w=um(RES_W), l=um(RES_L / RES_SEGMENTS), NumberOfSegments=RES_SEGMENTS // 2,
                 SegmentSpacing=um(SEGMENT_PITCH))
quad_finger = min(BIG_W / BIG_NG, SMALL_W / SMALL_NG)
row_height = max(BIG_W / BIG_NG, SMALL_W / SMALL_NG)
tail_finger = TAIL_W / TAIL_NG

# channel slots
# Net 1 of each pair runs its trunks at -a and +b and net 2 at +a and -b, joined by a Metal4 jog
# at a height of its own. Both nets then have the same lengths of every metal.
NETS = {"T": ("T1", "T2"), "G": ("GA", "GB"), "R": ("R1", "R2"), "M": ("mid1", "mid2")}
slot = {name: (SLOT * (2 * index + 1), SLOT * (2 * index + 2)) for index, name in enumerate("TGRM")}
XC = 8 * SLOT + 0.8
jog = {"T": 1.6, "G": 0.6, "R": 2.6, "M": 3.6}

# rows, in quarter coordinates
YQ = CENTRE
YT = YQ + row_height + 1.6
YR = YT + tail_finger + 1.5
y_ss, y_bs = YQ + 0.12 * quad_finger, YQ + 0.34 * quad_finger
y_sd, y_bd = YQ + 0.66 * quad_finger, YQ + 0.88 * quad_finger
y_gate = YQ - 0.6
y_nt = YT - 0.6
y_td, y_ts = YT + 0.25 * tail_finger, YT + 0.75 * tail_finger
y_vss = YT + tail_finger + 0.4
y_pin = YR - 0.2
x_device = XC + TIE + TIE_GAP

pieces = {}


def piece(net, x, y):
    pieces.setdefault(net, []).append((x, y))


def quarter(frame, upper):
    sx, sy = frame.sx, frame.sy
    own, other = (1, 2) if sx * sy < 0 else (2, 1)
    gate = "GA" if own == 1 else "GB"

    # place the quad row
    inner, small, big, outer = place_row(frame, x_device, YQ, [quad_dummy, small_cell, big_cell, quad_dummy])
    x_end = outer.right
    x_tie_out = x_end + TIE_GAP
    tie_in_x, tie_out_x = XC + TIE / 2, x_tie_out + TIE / 2
    for device in (inner, outer):
        gate_strap(frame, device)
    tie_dummy(frame, inner, tie_in_x)
    tie_dummy(frame, outer, tie_out_x)
    for device in (small, big):
        gate_strap(frame, device, bus=True)
    x_vdd = x_tie_out + TIE + 0.6 + RAIL / 2
    x_nt = x_vdd + RAIL + 0.6
    x_edge = x_nt + RAIL / 2 + 0.6
    track(frame, slot["G"][0 if upper else 1] - TRUNK / 2, x_edge, y_gate, height=0.4)
    piece(gate, sx * slot["G"][0 if upper else 1], sy * y_gate)
    if upper:
        labels.append((gate, "Metal2", sx * (x_edge - 0.3), sy * y_gate))

    # wire the quad row
    taps(frame, small.sources, y_ss)
    taps(frame, small.drains, y_sd)
    taps(frame, big.sources, y_bs)
    taps(frame, big.drains, y_bd)
    ss_slot, bs_slot = slot["T"][1 if upper else 0], slot["T"][0 if upper else 1]
    track(frame, ss_slot - TRUNK / 2, small.sources[-1] + 0.1, y_ss)
    track(frame, bs_slot - TRUNK / 2, big.sources[-1] + 0.1, y_bs)
    track(frame, 0, small.drains[-1] + 0.1, y_sd)
    track(frame, big.drains[0] - 0.1, x_vdd + RAIL / 2, y_bd)
    t_own, t_other = f"T{own}", f"T{other}"
    piece(t_other, sx * ss_slot, sy * y_ss)
    piece(t_own, sx * bs_slot, sy * y_bs)
    piece("DOUT", 0, sy * y_sd)
    piece("VDD", sx * x_vdd, sy * y_bd)

    # place and wire the tail row
    tail_inner, tail, tail_outer = place_row(frame, x_device, YT, [tail_dummy, tail_cell, tail_dummy])
    for device in (tail_inner, tail_outer):
        gate_strap(frame, device)
        tie_dummy(frame, device)
    gate_strap(frame, tail, bus=True)
    frame.rect("Metal1", tie_in_x, y_vss - 0.15, tie_out_x, y_vss + 0.15)
    for device in (tail_inner, tail_outer):
        frame.rect("Metal1", device.strips[0] - 0.08, device.top, device.strips[-1] + 0.08, y_vss)
    track(frame, tail.fingers[0] - 0.2, x_nt + RAIL / 2, y_nt, height=0.4)
    piece("NT", sx * x_nt, sy * y_nt)
    taps(frame, tail.drains, y_td)
    taps(frame, tail.sources, y_ts)
    x_link = (tail.drains[0] + tail.drains[-1]) / 2
    track(frame, tail.drains[0] - 0.1, tail.drains[-1] + 0.1, y_td)
    frame.rect("Metal3", x_link - TRUNK / 2, y_bs, x_link + TRUNK / 2, y_td)
    link = via("Metal2", "Metal3")
    frame.place(link, x_link, y_bs)
    frame.place(link, x_link, y_td)

    # resistor half
    # The upper quarters hold the first half of each tail resistor (R to mid) and the lower
    # quarters the second (mid to VSS), so that both halves join in series across the centre.
    x_res = x_device + 0.3
    frame.place(resistor, x_res, YR)
    terminals = [box for box in boxes(resistor, "Metal1") if box.top < 0]
    inner_pin, outer_pin = terminals[0], terminals[-1]
    x_p, x_q = x_res + inner_pin.center().x, x_res + outer_pin.center().x
    pin_stack = via("Metal1", "Metal2", 3, 1)
    frame.place(pin_stack, x_p, y_pin)
    r_slot, m_slot = slot["R"][0 if upper else 1], slot["M"][0 if upper else 1]
    track(frame, m_slot - TRUNK / 2, x_p, y_pin)
    piece(f"mid{own}", sx * m_slot, sy * y_pin)
    if upper:
        frame.place(pin_stack, x_q, y_pin)
        track(frame, r_slot - TRUNK / 2, x_q + 0.25, y_ts)
        frame.rect("Metal2", x_q - 0.25, y_ts - TRACK / 2, x_q + 0.25, y_pin + 0.25)
    else:
        track(frame, r_slot - TRUNK / 2, tail.sources[-1] + 0.1, y_ts)
        frame.rect("Metal1", x_q - 0.5, y_vss, x_q + 0.5, YR - 0.1)
    piece(f"R{own}", sx * r_slot, sy * y_ts)

    return x_tie_out, x_vdd, x_nt, x_edge, YR + RES_L / RES_SEGMENTS


labels = []
frames = [Frame(-1, 1), Frame(1, 1), Frame(-1, -1), Frame(1, -1)]
for frame in frames:
    x_tie_out, x_vdd, x_nt, x_edge, y_res_top = quarter(frame, frame.sy > 0)

# draw the substrate ring and the tie columns beside the channel
y_ring = y_res_top + 0.53 + TIE_GAP
for sx in (-1, 1):
    for x in (XC, x_tie_out):
        x0 = x if sx > 0 else -x - TIE
        top.insert(pya.DCellInstArray(pcell("ptap1", w=um(TIE), l=um(2 * y_ring)).cell_index(),
                                      pya.DTrans(x0, -y_ring)))
for sy in (-1, 1):
    y0 = y_ring if sy > 0 else -y_ring - TIE
    top.insert(pya.DCellInstArray(pcell("ptap1", w=um(2 * (x_tie_out + TIE)), l=um(TIE)).cell_index(),
                                  pya.DTrans(-x_tie_out - TIE, y0)))
middle.rect("Metal1", -1.0, y_ring + TIE / 2 - 0.08, 1.0, y_ring + TIE / 2 + 0.08)
labels.append(("VSS", "Metal1", 0, y_ring + TIE / 2))

# cross the channel
stack23 = via("Metal2", "Metal3")
stack34 = via("Metal3", "Metal4")


def trunk(x, ys):
    # a trunk that only joins stacked vias still needs M3.d's area
    low, high = min(ys) - 0.1, max(ys) + 0.1
    grow = max(0.0, 0.6 - (high - low)) / 2
    middle.rect("Metal3", x - TRUNK / 2, low - grow, x + TRUNK / 2, high + grow)


for key, names in NETS.items():
    for first, net in enumerate(names, start=1):
        a, b = slot[key]
        left_x, right_x = (-a, b) if first == 1 else (-b, a)
        y_jog = jog[key] if first == 1 else -jog[key]
        left = [y for x, y in pieces[net] if x < 0]
        right = [y for x, y in pieces[net] if x > 0]
        assert all(x in (left_x, right_x) for x, y in pieces[net]), f"{net} reaches a wrong trunk"
        trunk(left_x, left + [y_jog])
        trunk(right_x, right + [y_jog])
        for x, y in pieces[net]:
            middle.place(stack23, x, y)
        middle.place(stack34, left_x, y_jog)
        middle.place(stack34, right_x, y_jog)
        middle.rect("Metal4", left_x - 0.15, y_jog - JOG / 2, right_x + 0.15, y_jog + JOG / 2)

# join the output halves
y_top = y_ring + TIE + 0.8
trunk(0, [-y_sd, y_top - 0.1])
for x, y in pieces["DOUT"]:
    middle.place(stack23, x, y)
labels.append(("DOUT", "Metal3", 0, y_top - 0.2))

# join the supply and enable rails
for sx in (-1, 1):
    middle.rect("Metal3", sx * (x_vdd - RAIL / 2), -y_bd - 0.2, sx * (x_vdd + RAIL / 2), y_ring + TIE / 2 + 0.3)
    middle.rect("Metal3", sx * (x_nt - RAIL / 2), -y_ring - TIE / 2 - 0.3, sx * (x_nt + RAIL / 2), y_nt + 0.2)
    middle.place(stack34, sx * x_vdd, y_ring + TIE / 2)
    middle.place(stack34, sx * x_nt, -y_ring - TIE / 2)
for net in ("VDD", "NT"):
    for x, y in pieces[net]:
        middle.place(stack23, x, y)
middle.rect("Metal4", -x_vdd - RAIL / 2, y_ring + TIE / 2 - 0.3, x_vdd + RAIL / 2, y_ring + TIE / 2 + 0.3)
middle.rect("Metal4", -x_nt - RAIL / 2, -y_ring - TIE / 2 - 0.3, x_nt + RAIL / 2, -y_ring - TIE / 2 + 0.3)
labels.append(("VDD", "Metal4", 0, y_ring + TIE / 2))
labels.append(("NT", "Metal4", 0, -y_ring - TIE / 2))

# label the ports
for text, name, x, y in labels:
    top.shapes(label_layer[name]).insert(pya.DText(text, pya.DTrans(x, y)))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
box = top.dbbox()
print(f"quad: {box.width():.2f} x {box.height():.2f} um, {box.area():.0f} um2, written to {OUTPUT}")

# view of the drawn layers, with -rd png=FILE
picture = globals().get("png")
if picture:
    view = pya.LayoutView()
    view.load_layout(OUTPUT, 0)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    shown = {(1, 0), (5, 0), (8, 0), (10, 0), (14, 0), (24, 0), (30, 0), (50, 0)}
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in shown
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(picture, 640, 900)
    print(f"quad: view written to {picture}")
