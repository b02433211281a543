# Quadrature converter layout
import os
import pya

# Device sizes, as in the schematic (w and l in um); side 2's devices equal their images on side 1
MOS = {
    "M1": ("nmos", 8, 0.2, 4), "MB1": ("pmos", 6, 0.3, 2), "MR": ("nmos", 0.5, 0.2, 1), "MPD": ("pmos", 1, 0.3, 1),
    "MN4": ("nmos", 3, 0.13, 3), "MP4": ("pmos", 6, 0.13, 3), "MN8": ("nmos", 3, 0.13, 3), "MP8": ("pmos", 6, 0.13, 3),
    "MN10": ("nmos", 4, 0.13, 4), "MP10": ("pmos", 8, 0.13, 4), "MN6": ("nmos", 6, 0.13, 6),
    "MP6": ("pmos", 12, 0.13, 6),
}
RPPD = {"RG1": (0.5, 9.5), "RB": (0.5, 39), "RR": (0.5, 34.5), "RP": (0.5, 43), "RT": (4, 8.5), "RL1": (1, 7.8),
        "RF1": (0.5, 30), "RF3": (0.5, 30)}
CMIM = {"C1": 6.3, "C4": 7, "C6": 9}

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("qconv")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}

# Set the floor plan; u is the distance from the axis, growing outward on side 1, and side 2 is its image
HALF = 33.9
AXIS = HALF
side = 1

VSS_TOP = 0.7
NMOS_Y = 1.6
SOURCE_BAR = (0.95, 1.2)
TRACK = (4.7, 5.3, 5.9)
PMOS_TOP = 10.3
VDD_BOTTOM, VDD_TOP = 11.0, 11.7
RT_Y = 1.0                       # the VSS rail's taps stop short of the tail's EXTBlock
S_Y = RT_Y + RPPD["RT"][1] + 0.28
CAP_Y = 0.6
LINE = (12.6, 14.0, 15.4)        # side resistors above the VDD rail

# The bias replica sits in its own band under the VSS rail, between that rail and a second VDD rail,
# so that every supply end of its resistors meets a rail without crossing a side net.
MR_Y = -0.9
BIAS_LINE = {"RR": -2.1, "RP": -3.5, "RB": -4.9}
MPD_Y = -7.16
VDD_LOW = (MPD_Y - 1.4, MPD_Y - 0.7)
PB_U, VB_U = 0.0, 0.7            # the two bias lines that run along the axis on Metal4


def x_of(u):
    return AXIS + side * u


def rect(name, u1, y1, u2, y2):
    x1, x2 = x_of(u1), x_of(u2)
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, u, y, half):
    rect(name, u - half, y - half, u + half, y + half)


def via1(u, y):
    square("Via1", u, y, 0.095)
    square("Metal1", u, y, 0.145)
    square("Metal2", u, y, 0.145)


def via2(u, y):
    square("Via2", u, y, 0.095)
    square("Metal2", u, y, 0.145)
    square("Metal3", u, y, 0.145)


def via3(u, y):
    square("Via3", u, y, 0.095)
    square("Metal3", u, y, 0.2)
    square("Metal4", u, y, 0.2)


def via4(u, y):
    square("Via4", u, y, 0.095)
    square("Metal4", u, y, 0.2)
    square("Metal5", u, y, 0.2)


# Stack Metal1 to Metal3, with Metal2 grown to its minimum area
def stack(u, y):
    via1(u, y)
    via2(u, y)
    rect("Metal2", u - 0.3, y - 0.145, u + 0.3, y + 0.145)


def pcell(name):
    if name in MOS:
        kind, w, l, ng = MOS[name]
        return ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    if name in RPPD:
        w, l = RPPD[name]
        return ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    size = CMIM[name]
    return ly.create_cell("cmim", "SG13_dev", {"w": f"{size}u", "l": f"{size}u"})


def place(name, u, y, rotation=pya.DTrans.R0):
    trans = pya.DTrans(rotation, pya.DVector(AXIS + u, y))
    if side < 0:
        trans = pya.DTrans(pya.DTrans.M90, pya.DVector(2 * AXIS, 0)) * trans
    top.insert(pya.DCellInstArray(pcell(name).cell_index(), trans))


# Lay a resistor along a line from u_left; returns the centres of its two heads
def line_resistor(name, u_left, y):
    w, l = RPPD[name]
    place(name, u_left + l, y - w / 2, pya.DTrans.R90)
    return u_left - 0.28, u_left + l + 0.28


stubs = []      # (net, u, y) where a Metal2 stub leaves for its track


# Place a row transistor: gate strap towards the channel, drains joined on Metal2, sources to their rail
def mos(name, u, net_gate, net_drain, source="rail", stub_out=True, gate_index=0):
    kind, w, l, ng = MOS[name]
    height = w / ng
    pitch = 0.38 + l
    nmos = kind == "nmos"
    y0 = NMOS_Y if nmos else PMOS_TOP - height
    place(name, u, y0)
    strips = [u + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [u + 0.34 + l / 2 + i * pitch for i in range(ng)]
    outer = max(strips) + 0.5 if stub_out else min(strips) - 0.5

    strap = y0 + height + 0.33 if nmos else y0 - 0.33
    rect("GatPoly", min(gates) - 0.15, strap - 0.15, max(gates) + 0.15, strap + 0.15)
    for gu in gates:
        square("Cont", gu, strap, 0.08)
    rect("Metal1", min(gates) - 0.13, strap - 0.13, max(gates) + (0.33 if ng == 1 else 0.13), strap + 0.13)
    gate_u = gates[gate_index]
    via1(gate_u, strap)
    stubs.append((net_gate, gate_u, strap))

    middle = y0 + height / 2
    drains = strips[1::2]
    for du in drains:
        rect("Metal1", du - 0.105, middle - 0.145, du + 0.105, middle + 0.145)
        square("Via1", du, middle, 0.095)
    if net_drain == net_gate:
        outer = gate_u
        rect("Metal2", gate_u - 0.1, min(middle, strap), gate_u + 0.1, max(middle, strap))
    else:
        stubs.append((net_drain, outer, middle))
    rect("Metal2", min(drains + [outer]) - 0.1, middle - 0.145, max(drains + [outer]) + 0.1, middle + 0.145)

    for su in strips[0::2]:
        if not nmos:
            rect("Metal1", su - 0.08, y0 + height, su + 0.08, VDD_BOTTOM + 0.1)
        elif source == "rail":
            rect("Metal1", su - 0.08, VSS_TOP - 0.1, su + 0.08, y0)
        else:
            rect("Metal1", su - 0.08, SOURCE_BAR[0], su + 0.08, y0)
    return gate_u, strap


# Land a cap's top plate on a track through a TopMetal1 tab that leaves its bottom plate towards the axis
def top_landing(u_plate_edge, u, y):
    rect("TopMetal1", u - 0.63, y - 0.82, u_plate_edge, y + 0.82)
    square("TopVia1", u, y, 0.21)
    square("Metal5", u, y, 0.31)
    via4(u, y)
    via3(u, y)


# Drop a band connection on Metal4 to a track, or to a bottom plate from below
def drop(u, y_from, y_to, plate=False, head=True):
    if head:
        stack(u, y_from)
    via3(u, y_from)
    rect("Metal4", u - 0.1, min(y_from, y_to), u + 0.1, max(y_from, y_to))
    if plate:
        via4(u, y_to)
    else:
        via3(u, y_to)


def top_plate_span(name):
    box = pya.Region(pcell(name).begin_shapes_rec(layer["TopMetal1"])).bbox().to_dtype(ly.dbu)
    return box.left, box.right


# Side net tracks: nets that share a track do not overlap
TRACK_OF = {"PB": 0, "D": 0, "C": 0, "G": 0, "B": 1, "F": 1, "OUT": 1, "IN": 2, "GATE": 2, "A": 2}

# Columns of side 1 (u of each device's left end)
U_M1, U_RL1 = 3.4, 7.2


def span(name):
    return 0.3 + MOS[name][3] * (0.38 + MOS[name][2])


U_MB1 = U_M1 + span("M1") - span("MB1")   # right ends align, so both drains leave on one column
U_INV = (12.3, 14.8, 25.5, 29.0)
U_RF = 2.6
IN_PAD = 1.5                           # INP and INN land 3 um apart, the closest pitch of their TopMetal1 tabs

# Place the caps from the axis outward, each top plate landing in the gap before its bottom plate
U_CAP, PAD, PLATE = {}, {}, {}
edge, pad = 2.1, IN_PAD
for name in ("C1", "C4", "C6"):
    U_CAP[name] = edge + 0.6
    PAD[name] = pad
    PLATE[name] = (edge, edge + CMIM[name] + 1.2, CAP_Y + CMIM[name] + 0.6)
    pad = U_CAP[name] + top_plate_span(name)[1] + 2.28
    edge = pad + 0.56


def half(s):
    global side
    side = s
    stubs.clear()
    spans = {}

    def reach(net, *points):
        low, high = spans.get(net, (points[0], points[0]))
        spans[net] = (min(low, *points), max(high, *points))

    # Place the pair device, its bleed and its load
    mos("M1", U_M1, "GATE", "D", source="bar")
    mos("MB1", U_MB1, "PB", "D", gate_index=-1)
    rect("Metal1", 2.6, SOURCE_BAR[0], U_M1 + span("M1"), SOURCE_BAR[1])
    via1(2.75, sum(SOURCE_BAR) / 2)
    rect("Metal2", 2.65, sum(SOURCE_BAR) / 2, 2.85, S_Y)

    # Stand the load between the channel and the VDD rail, clear of both wells
    w, l = RPPD["RL1"]
    low_y = VDD_BOTTOM + 0.13 - 0.43 - l
    place("RL1", U_RL1, low_y)
    rect("Metal1", U_RL1 + 0.02, low_y + l, U_RL1 + w - 0.02, VDD_BOTTOM + 0.1)
    via1(U_RL1 + w / 2, low_y - 0.28)
    rect("Metal2", U_RL1 + w / 2 - 0.3, low_y - 0.425, U_RL1 + w / 2 + 0.3, low_y - 0.135)
    stubs.append(("D", U_RL1 + w / 2, low_y - 0.28))

    # Place the four inverters
    for (nmos, pmos), u, (net_in, net_out) in zip(
            [("MN4", "MP4"), ("MN8", "MP8"), ("MN10", "MP10"), ("MN6", "MP6")], U_INV,
            [("A", "B"), ("B", "C"), ("F", "G"), ("G", "OUT")]):
        mos(nmos, u, net_in, net_out)
        mos(pmos, u, net_in, net_out)

    # Lay the caps over the rows; each bottom plate takes its gates straight up from the track below
    for name in CMIM:
        place(name, U_CAP[name], CAP_Y)
    for net, u in [("GATE", 4.6), ("A", PLATE["C4"][0] + 0.4), ("F", PLATE["C6"][0] + 0.5)]:
        via3(u, TRACK[TRACK_OF[net]])
        via4(u, TRACK[TRACK_OF[net]])
        reach(net, u)
    for net, name in [("IN", "C1"), ("D", "C4"), ("C", "C6")]:
        top_landing(U_CAP[name] + top_plate_span(name)[0], PAD[name], TRACK[TRACK_OF[net]])
        reach(net, PAD[name])
    reach("IN", IN_PAD - 0.5, IN_PAD + 0.5)

    # Lay the feedback resistors above the VDD rail
    # They span most of the half, so the inverters' outputs get the short legs and the cap-coupled inputs the long.
    b_end, a_end = line_resistor("RF1", U_RF, LINE[0])
    b_drop = PLATE["C1"][1] + 0.3
    stack(b_end, LINE[0])
    rect("Metal3", b_end - 0.145, LINE[0] - 0.145, b_drop, LINE[0] + 0.145)
    drop(b_drop, LINE[0], TRACK[TRACK_OF["B"]], head=False)
    reach("B", b_drop)
    a_drop = PLATE["C4"][1] - 0.5
    stack(a_end, LINE[0])
    rect("Metal3", a_drop, LINE[0] - 0.145, a_end + 0.145, LINE[0] + 0.145)
    drop(a_drop, LINE[0], PLATE["C4"][2] - 0.3, plate=True, head=False)

    f_end, g_end = line_resistor("RF3", U_RF, LINE[1])
    f_drop = PLATE["C6"][0] + 0.5
    stack(f_end, LINE[1])
    rect("Metal3", f_end - 0.145, LINE[1] - 0.145, f_drop, LINE[1] + 0.145)
    drop(f_drop, LINE[1], PLATE["C6"][2] - 0.3, plate=True, head=False)
    drop(g_end, LINE[1], TRACK[TRACK_OF["G"]])
    reach("G", g_end)

    # Lay the gate resistor, VB towards the axis, and bring GP back over its cap
    _, gate_end = line_resistor("RG1", 2.2, LINE[2])
    gate_drop = PLATE["C1"][1] - 0.5
    stack(gate_end, LINE[2])
    rect("Metal3", gate_drop, LINE[2] - 0.145, gate_end + 0.145, LINE[2] + 0.145)
    drop(gate_drop, LINE[2], PLATE["C1"][2] - 0.3, plate=True, head=False)

    # Run a Metal2 stub from every terminal to its net's Metal3 track
    for net, u, y in stubs:
        yt = TRACK[TRACK_OF[net]]
        rect("Metal2", u - 0.1, min(y, yt), u + 0.1, max(y, yt))
        via2(u, yt)
        if net != "PB":
            reach(net, u)
    reach("OUT", HALF)
    for net, (low, high) in spans.items():
        yt = TRACK[TRACK_OF[net]]
        rect("Metal3", low - 0.145, yt - 0.145, min(high + 0.145, HALF), yt + 0.145)
    return [u for net, u, y in stubs if net == "PB"][0]


pb_gate = half(1)
half(-1)
side = 1

# Stand the tail on the axis, bottom head on the VSS rail and top head to both source bars
w, l = RPPD["RT"]
place("RT", -w / 2, RT_Y)
rect("Metal1", -w / 2 + 0.02, VSS_TOP - 0.1, w / 2 - 0.02, RT_Y)
via1(0, S_Y)
rect("Metal2", -2.85, S_Y - 0.145, 2.85, S_Y + 0.145)

# Place the replica device on the axis under the VSS rail, its gate strap facing away from the rail
_, w, l, _ = MOS["MR"]
strip = span("MR") / 2 - 0.15
place("MR", -span("MR") / 2, MR_Y)
rect("GatPoly", -0.15, MR_Y - 0.48, 0.15, MR_Y - 0.18)
square("Cont", 0, MR_Y - 0.33, 0.08)
rect("Metal1", -0.13, MR_Y - 0.46, strip + 0.08, MR_Y - 0.2)
rect("Metal1", strip - 0.08, MR_Y - 0.46, strip + 0.08, MR_Y + 0.1)
rect("Metal1", strip, MR_Y + w / 2 - 0.145, VB_U, MR_Y + w / 2 + 0.145)
stack(VB_U, MR_Y + w / 2)
via3(VB_U, MR_Y + w / 2)
via1(-strip, MR_Y + w / 2)

# Lay the bias resistors across the axis, each with its supply end on the side that reaches its rail
y = BIAS_LINE["RR"]
sr_end, vss_end = line_resistor("RR", -RPPD["RR"][1] / 2, y)
stack(sr_end, y)
rect("Metal3", sr_end - 0.145, y - 0.145, -strip + 0.145, y + 0.145)
rect("Metal2", -strip - 0.1, y, -strip + 0.1, MR_Y + w / 2)
via2(-strip, y)
rect("Metal1", vss_end - 0.18, y, vss_end + 0.18, VSS_TOP - 0.1)

y = BIAS_LINE["RP"]
pb_end, vss_end = line_resistor("RP", -RPPD["RP"][1] / 2, y)
stack(pb_end, y)
rect("Metal3", pb_end - 0.145, y - 0.145, PB_U + 0.2, y + 0.145)
via3(PB_U, y)
rect("Metal1", vss_end - 0.18, y, vss_end + 0.18, VSS_TOP - 0.1)

y = BIAS_LINE["RB"]
vdd_end, vb_end = line_resistor("RB", -RPPD["RB"][1] / 2, y)
rect("Metal1", vdd_end - 0.18, VDD_LOW[1] - 0.1, vdd_end + 0.18, y)
stack(vb_end, y)
rect("Metal3", VB_U - 0.2, y - 0.145, vb_end + 0.145, y + 0.145)
via3(VB_U, y)

# Place the bleed's diode on the axis over the lower VDD rail, in its own well
_, w, l, _ = MOS["MPD"]
place("MPD", -0.49, MPD_Y)
rect("GatPoly", -0.15, MPD_Y + w + 0.18, 0.15, MPD_Y + w + 0.48)
square("Cont", 0, MPD_Y + w + 0.33, 0.08)
rect("Metal1", -0.13, MPD_Y + w + 0.2, 0.33, MPD_Y + w + 0.46)
via1(0, MPD_Y + w + 0.33)
via1(0.34, MPD_Y + w / 2)
rect("Metal2", -0.1, MPD_Y + w / 2 - 0.145, 0.44, MPD_Y + w / 2 + 0.145)
rect("Metal2", -0.1, MPD_Y + w / 2, 0.1, MPD_Y + w + 0.33)
stack(PB_U, MPD_Y + w + 0.33)
via3(PB_U, MPD_Y + w + 0.33)
rect("Metal1", -0.42, VDD_LOW[1] - 0.1, -0.26, MPD_Y)
rect("NWell", -0.8, VDD_LOW[0] - 0.1, 0.8, MPD_Y + w + 0.31)

# Run PB and VB along the axis on Metal4: PB up to the bleeds' track, VB up to the gate resistors
via3(PB_U, TRACK[0])
rect("Metal3", -pb_gate - 0.145, TRACK[0] - 0.145, pb_gate + 0.145, TRACK[0] + 0.145)
rect("Metal4", PB_U - 0.1, MPD_Y + w + 0.33, PB_U + 0.1, TRACK[0])
rect("Metal4", VB_U - 0.1, BIAS_LINE["RB"], VB_U + 0.1, LINE[2])
rect("Metal1", -1.92, LINE[2] - 0.145, 1.92, LINE[2] + 0.145)
stack(VB_U, LINE[2])
via3(VB_U, LINE[2])

# Draw the rails with substrate and well taps; the VSS rail's taps stop clear of the tail
tap_gap = RPPD["RT"][0] / 2 + 0.75
rect("Metal1", -HALF, 0, HALF, VSS_TOP)
for s in (1, -1):
    side = s
    rect("Activ", tap_gap, 0.2, HALF - 0.2, VSS_TOP - 0.2)
    rect("pSD", tap_gap - 0.1, 0.05, HALF - 0.1, VSS_TOP - 0.05)
    for index in range(int((HALF - tap_gap - 0.2) / 0.36)):
        square("Cont", tap_gap + 0.2 + index * 0.36, VSS_TOP / 2, 0.08)
side = 1
rect("Metal1", -HALF, VDD_BOTTOM, HALF, VDD_TOP)
rect("Metal1", -HALF, VDD_LOW[0], HALF, VDD_LOW[1])
for s in (1, -1):
    side = s
    for low, high, bottom in [(U_MB1 - 0.31, U_M1 + span("M1") + 0.31, PMOS_TOP - MOS["MB1"][1] / MOS["MB1"][3] - 0.31),
                              (U_INV[0] - 0.31, U_INV[3] + span("MP6") + 0.31, PMOS_TOP - 2.31)]:
        rect("NWell", low, bottom, high, VDD_TOP + 0.1)
        rect("Activ", low + 0.3, VDD_BOTTOM + 0.2, high - 0.3, VDD_BOTTOM + 0.5)
        for index in range(int((high - low - 0.6) / 0.36)):
            square("Cont", low + 0.48 + index * 0.36, VDD_BOTTOM + 0.35, 0.08)
side = 1
rect("Activ", -0.5, VDD_LOW[0] + 0.2, 0.5, VDD_LOW[0] + 0.5)
for uc in (-0.18, 0.18):
    square("Cont", uc, VDD_LOW[0] + 0.35, 0.08)

# Join the two VDD rails with Metal2 straps at both edges
for s in (1, -1):
    side = s
    for y in ((VDD_BOTTOM + VDD_TOP) / 2, sum(VDD_LOW) / 2):
        via1(HALF - 0.35, y)
    rect("Metal2", HALF - 0.45, sum(VDD_LOW) / 2, HALF - 0.25, (VDD_BOTTOM + VDD_TOP) / 2)
side = 1

# Label the ports
for net, u, y, metal in [("VSS", 0.0, VSS_TOP / 2, "Metal1"), ("VDD", 0.0, (VDD_BOTTOM + VDD_TOP) / 2, "Metal1"),
                         ("INP", IN_PAD, TRACK[2], "Metal3"), ("INN", -IN_PAD, TRACK[2], "Metal3"),
                         ("OB", HALF - 0.3, TRACK[1], "Metal3"), ("O", -HALF + 0.3, TRACK[1], "Metal3")]:
    square(metal + ".pin", u, y, 0.14)
    top.shapes(layer[metal + ".text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x_of(u), y))))
assert len(ly.top_cells()) == 1, "a PCell variant was left unplaced"

# Write the GDS
root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
ly.write(os.path.join(root, "build", "gds", "qconv.gds"))
box = top.dbbox()
print(f"qconv: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2")

# Write the picture
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "qconv.gds"))
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.join(root, "doc", "plots"), exist_ok=True)
view.save_image(os.path.join(root, "doc", "plots", "qconv_layout.png"), 1400, 400)
