# Divide-by-2 layout
import os
import pya

# Device sizes, as in the schematic (w and l in um)
MOS = {
    "MB1": ("pmos", 2, 0.5, 1), "MB2": ("pmos", 5, 0.5, 2), "MB3": ("pmos", 8, 0.5, 4),
    "MB4": ("nmos", 1, 0.13, 1), "MB5": ("nmos", 32, 0.5, 8),
    "M1": ("nmos", 20, 0.13, 10), "M2": ("nmos", 20, 0.13, 10), "M3": ("nmos", 8, 0.13, 4),
    "M4": ("nmos", 8, 0.13, 4), "M5": ("nmos", 16, 0.13, 8), "M6": ("nmos", 16, 0.13, 8),
    "M7": ("nmos", 20, 0.13, 10), "M8": ("nmos", 20, 0.13, 10), "M9": ("nmos", 8, 0.13, 4),
    "M10": ("nmos", 8, 0.13, 4), "M11": ("nmos", 16, 0.13, 8), "M12": ("nmos", 16, 0.13, 8),
    "M19": ("nmos", 16, 0.13, 8), "M20": ("nmos", 16, 0.13, 8), "M21": ("nmos", 800, 0.5, 200),
    "M22": ("nmos", 16, 0.13, 8), "M23": ("nmos", 16, 0.13, 8), "M24": ("nmos", 800, 0.5, 200),
    "M13": ("nmos", 40, 0.2, 10), "M14": ("nmos", 40, 0.2, 10), "M15": ("nmos", 1120, 0.5, 280),
    "M16": ("nmos", 40, 0.2, 10), "M17": ("nmos", 40, 0.2, 10), "M18": ("nmos", 1120, 0.5, 280),
}
RPPD = {
    "RB1": (0.5, 19.5), "RB2": (0.5, 19.5),
    "RL1": (5, 7.6), "RL2": (5, 7.6), "RL3": (5, 7.6), "RL4": (5, 7.6),
    "RP1": (4, 6.0), "RP2": (4, 6.0), "RP3": (4, 6.0), "RP4": (4, 6.0),
    "RO1": (4, 4.6), "RO2": (4, 4.6), "RO3": (4, 4.6), "RO4": (4, 4.6),
}
CMIM = {"CC1": (13, 13), "CC2": (13, 13)}

# Q half as the image of the I half: device and net names
Q_DEVICE = {"M1": "M7", "M2": "M8", "M3": "M9", "M4": "M10", "M5": "M11", "M6": "M12",
            "M19": "M22", "M20": "M23", "M21": "M24", "M13": "M16", "M14": "M17", "M15": "M18",
            "RL1": "RL3", "RL2": "RL4", "RP1": "RP3", "RP2": "RP4", "RO1": "RO3", "RO2": "RO4",
            "RB1": "RB2", "CC1": "CC2"}
Q_NET = {"XP": "YP", "XN": "YN", "YP": "XN", "YN": "XP", "TM": "TS", "HM": "HS",
         "CKPI": "CKNI", "CKNI": "CKPI", "CKP": "CKN", "PIP": "PQP", "PIN": "PQN",
         "TPI": "TPQ", "TI": "TQ", "IP": "QP", "IN": "QN"}
I_HOME = ["XP", "XN", "TM", "HM", "CKPI", "PIP", "PIN", "IP", "IN"]

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("div2_cml")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2),
    "Metal1.text": (8, 25), "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Metal3.pin": (30, 2), "Metal3.text": (30, 25), "NWell": (31, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "Metal5.pin": (67, 2),
    "Metal5.text": (67, 25), "TopMetal1": (126, 0), "TopMetal1.pin": (126, 2), "TopMetal1.text": (126, 25),
}
layer = {name: ly.layer(*number) for name, number in LAYERS.items()}

# Every shape of a half is drawn in its own coordinates, y growing away from the axis
side = 1
draw = True


def rect(name, x1, y1, x2, y2):
    if not draw:
        return
    y1, y2 = side * y1, side * y2
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, half):
    rect(name, x - half, y - half, x + half, y + half)


def via1(x, y):
    square("Via1", x, y, 0.095)
    square("Metal1", x, y, 0.145)
    square("Metal2", x, y, 0.145)


def via2(x, y):
    square("Via2", x, y, 0.095)
    square("Metal2", x, y, 0.145)
    square("Metal3", x, y, 0.145)


def via3(x, y):
    square("Via3", x, y, 0.095)
    square("Metal3", x, y, 0.2)
    square("Metal4", x, y, 0.2)


def via4(x, y):
    square("Via4", x, y, 0.095)
    square("Metal4", x, y, 0.2)
    square("Metal5", x, y, 0.2)


# Stack Metal1 to Metal3, with Metal2 grown to its minimum area
def stack(x, y):
    via1(x, y)
    via2(x, y)
    rect("Metal2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)


def pcell(name):
    if name in MOS:
        kind, w, l, ng = MOS[name]
        return ly.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": ng})
    if name in RPPD:
        w, l = RPPD[name]
        return ly.create_cell("rppd", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})
    w, l = CMIM[name]
    return ly.create_cell("cmim", "SG13_dev", {"w": f"{w}u", "l": f"{l}u"})


def place(name, x, y, rotation=pya.DTrans.R0):
    if not draw:
        return
    trans = pya.DTrans(rotation, pya.DVector(x, y))
    if side < 0:
        trans = pya.DTrans(pya.DTrans.M0) * trans
    top.insert(pya.DCellInstArray(pcell(name).cell_index(), trans))


def width(name):
    box = pcell(name).dbbox()
    return box.width() - (0.62 if MOS.get(name, ("",))[0] == "pmos" else 0)


def finger(name):
    return MOS[name][1] / MOS[name][3]


# Check that the two halves are drawn from equal devices
for i_name, q_name in Q_DEVICE.items():
    table = MOS if i_name in MOS else RPPD if i_name in RPPD else CMIM
    assert table[i_name] == table[q_name], f"{i_name} and {q_name} differ"

# Set the floor plan of a half (um from the axis)
TRACK_PITCH, TRACKS = 1.0, 7    # at 0.8 um the shields took 0.01 V of route swing at ss_hot
BAND_Y = TRACK_PITCH * TRACKS + 1.0
GAP = 1.4
resistor_top = max(RPPD[name][1] for name in ("RL1", "RP1", "RO1")) + 0.43
nmos_top = max(finger(name) for name in ("M1", "M5", "M19", "M13")) + 0.65
VDD_Y = BAND_Y + max(resistor_top, nmos_top) + 0.6
RAIL_A = VDD_Y + 1.7
TAIL_PRE_Y = RAIL_A + 1.6
TAIL_DRIVER_Y = TAIL_PRE_Y + finger("M21") + 1.2
RAIL_B = TAIL_DRIVER_Y + finger("M15") + 0.9
HALF = RAIL_B + 0.7

# Assign the channel tracks, counted from the axis
# Each pair of a half lies between VSS shields with a single net or nothing between its two tracks, so
# that P and N see the same neighbours. The axis shield keeps the I tracks from coupling to the Q tracks.
# Nets that share a track end before the next one starts.
TRACK = {"XP": 1, "IP": 1, "TM": 2, "HM": 2, "XN": 3, "IN": 3, "CKPI": 5, "PIN": 5, "PIP": 6}
SHIELDS = (0, 4, 7)
I_OF = {q_net: i_net for i_net, q_net in Q_NET.items() if i_net in I_HOME}


def track_y(net):
    if net in I_OF:
        return -TRACK_PITCH * TRACK[I_OF[net]]
    return TRACK_PITCH * TRACK[net]


stubs = []      # (net, x, local y) of the half being drawn; y None marks a track end without a stub


# Place a band transistor, gate strap towards the channel and sources away from it
def mos(name, x, net_gate, net_drain, source, mirror=False, gate_index=0):
    kind, w, l, ng = MOS[name]
    height = w / ng
    pitch = 0.38 + l
    span = 0.3 + ng * pitch
    sign = -1 if mirror else 1
    origin = x + span if mirror else x
    y0 = BAND_Y
    place(name, origin, y0, pya.DTrans.M90 if mirror else pya.DTrans.R0)
    strips = [origin + sign * (0.15 + i * pitch) for i in range(ng + 1)]
    gates = [origin + sign * (0.34 + l / 2 + i * pitch) for i in range(ng)]
    outer = min(strips) - 0.5 if not mirror else max(strips) + 0.5

    # Strap the gates below the device
    rect("GatPoly", min(gates) - 0.15, y0 - 0.48, max(gates) + 0.15, y0 - 0.18)
    for gx in gates:
        square("Cont", gx, y0 - 0.33, 0.08)
    rect("Metal1", min(gates) - 0.13, y0 - 0.46, max(gates) + (0.33 if ng == 1 else 0.13), y0 - 0.2)
    gate_x = gates[gate_index]
    via1(gate_x, y0 - 0.33)
    stubs.append((net_gate, gate_x, y0 - 0.33))

    # Join the drains on Metal2; a diode joins its gate strap instead of a track
    middle = y0 + height / 2
    drains = strips[1::2]
    for dx in drains:
        rect("Metal1", dx - 0.105, middle - 0.145, dx + 0.105, middle + 0.145)
        square("Via1", dx, middle, 0.095)
    if net_gate == net_drain:
        outer = gate_x
        rect("Metal2", gate_x - 0.1, y0 - 0.33, gate_x + 0.1, middle)
    else:
        stubs.append((net_drain, outer, middle))
    rect("Metal2", min(drains + [outer]) - 0.1, middle - 0.145, max(drains + [outer]) + 0.1, middle + 0.145)

    # Run the sources to their rail or to the pair's bar
    for sx in strips[0::2]:
        if source == "VSS":
            rect("Metal1", sx - 0.08, y0 + height, sx + 0.08, RAIL_A + 0.1)
        else:
            rect("Metal1", sx - 0.08, y0 + height, sx + 0.08, y0 + height + 0.65)
    return x + span


# Place a pair about its bar; the bar meets the channel, or a tail from above
def pair(left, right, x, gates, drains, source, tail=False, gate_index=0):
    bar = BAND_Y + finger(left) + 0.4
    end = mos(left, x, gates[0], drains[0], source, gate_index=gate_index)
    middle = end + 0.5
    end = mos(right, end + 1.0, gates[1], drains[1], source, mirror=True, gate_index=gate_index)
    rect("Metal1", x + 0.07, bar, end - 0.07, bar + 0.25)
    via1(middle, bar + 0.125)
    if not tail:
        stubs.append((source, middle, bar + 0.125))
    return end, middle, bar + 0.125


# Stand a load between the channel and the VDD segment
def load(name, x, net):
    w, l = RPPD[name]
    place(name, x + 0.2, BAND_Y)
    rect("Metal1", x + 0.22, BAND_Y + l + 0.13, x + w + 0.18, VDD_Y + 0.1)
    via1(x + 0.2 + w / 2, BAND_Y - 0.28)
    stubs.append((net, x + 0.2 + w / 2, BAND_Y - 0.28))
    return x + w + 0.4


# Draw the band of one half from x; the Q half is the image of the I half about the axis
def half(q, x):
    global side
    side = -1 if q else 1
    stubs.clear()
    dev = (lambda name: Q_DEVICE.get(name, name)) if q else (lambda name: name)
    net = (lambda name: Q_NET.get(name, name)) if q else (lambda name: name)
    cross = -4 if q else 3
    vdd_spans = []
    spots = {}

    # Leave the band free over the bias block, which stands on the axis
    spots["bias"] = x
    pmos_end = x + sum(width(name) + GAP for name in ("MB1", "MB2", "MB3"))
    vdd_spans.append((x - 0.6, pmos_end - GAP + 0.6))
    x = pmos_end + 1.6 + sum(width(name) + GAP for name in ("MB4", "MB5"))

    # Lay the clock bias resistor along the channel
    resistor = dev("RB1")
    w, l = RPPD[resistor]
    place(resistor, x + l + 0.6, BAND_Y + 0.3, pya.DTrans.R90)
    spots["ckb"] = (x + 0.32, BAND_Y + 0.3 + w / 2)
    via1(*spots["ckb"])
    via1(x + l + 0.88, BAND_Y + 0.3 + w / 2)
    stubs.append((net("CKPI"), x + l + 0.88, BAND_Y + 0.3 + w / 2))
    x += l + 1.2 + GAP + 1.0

    spots["cap"] = x - 1.2
    stubs.append((net("CKPI"), spots["cap"], None))

    # Place the latch: clock switches outside the sensing pair and the cross-coupled pair
    # A gate that crosses to the other half leaves from the fourth finger from the outer end in the I half
    # and from the fourth from the inner end in the Q half. The two crossing stubs of a pair then stay
    # apart, and each lies as far from its device's other stubs as its image does.
    x = mos(dev("M5"), x, net("CKPI"), net("TM"), "VSS") + GAP
    x, _, _ = pair(dev("M1"), dev("M2"), x, (net("YN"), net("YP")), (net("XN"), net("XP")), net("TM"),
                   gate_index=cross)
    stubs.append((net("TM"), x + 0.35, None))
    x += GAP
    x, _, _ = pair(dev("M3"), dev("M4"), x, (net("XP"), net("XN")), (net("XN"), net("XP")), net("HM"))
    x += GAP
    x = mos(dev("M6"), x, net("CKNI"), net("HM"), "VSS", mirror=True, gate_index=cross) + GAP

    # Stand the latch loads between the latch and the pre-driver, inside the span of the latch nets
    x += 0.6
    start = x
    x = load(dev("RL1"), x, net("XP")) + GAP
    x = load(dev("RL2"), x, net("XN")) + GAP
    vdd_spans.append((start, x - GAP))
    x += 0.6

    # Place the pre-driver pair, fed from its tail above, and its loads
    x, spots["pre"], spots["pre_bar"] = pair(dev("M19"), dev("M20"), x, (net("XP"), net("XN")),
                                             (net("PIN"), net("PIP")), net("TPI"), tail=True)
    x += GAP + 0.6
    start = x
    x = load(dev("RP1"), x, net("PIP")) + GAP
    x = load(dev("RP2"), x, net("PIN")) + GAP
    vdd_spans.append((start, x - GAP))
    x += 0.6

    # Place the driver pair and its loads
    x, spots["driver"], spots["driver_bar"] = pair(dev("M13"), dev("M14"), x, (net("PIP"), net("PIN")),
                                                   (net("IN"), net("IP")), net("TI"), tail=True)
    stubs.append((net("PIN"), x + 0.35, None))
    x += GAP + 0.6
    start = x
    x = load(dev("RO1"), x, net("IP")) + GAP
    x = load(dev("RO2"), x, net("IN")) + GAP
    vdd_spans.append((start, x - GAP))
    spots["end"] = x - GAP

    # Draw the VDD segments, joined on Metal3
    for low, high in vdd_spans:
        rect("Metal1", low, VDD_Y, high, VDD_Y + 0.7)
        for vx in (low + 0.4, high - 0.4):
            stack(vx, VDD_Y + 0.35)
    rect("Metal3", vdd_spans[0][0] + 0.255, VDD_Y + 0.205, vdd_spans[-1][1] - 0.255, VDD_Y + 0.495)
    return spots, list(stubs)


# Size the cell from the band and the driver tail; the band sits at the right edge, next to the outputs
draw = False
band = half(False, 0)[0]["end"]
draw = True
WIDTH = max(band + 5.0, width("M15") + 3.0)
labels = []
spots, i_stubs = half(False, WIDTH - 2.0 - band)
_, q_stubs = half(True, WIDTH - 2.0 - band)

# Draw the bias mirror on the axis
# Each device is centred on the axis with a gate strap at both ends, and the wiring of one side is the
# image of the other. CKB and TB run at the same height in both halves, so RB1 and RB2 reach CKB alike.
CKB_Y = 0.83    # on MB4's strap
TB_Y = 0.6      # inside MB3's 2 um fingers and clear of the source bar
PMOS_STRAP = max(finger(name) for name in ("MB1", "MB2", "MB3")) / 2 + 0.33    # one strap for all three


# Place a bias transistor about the axis and draw its strap on the present side
def axis_mos(name, x, strap, diode):
    _, w, l, ng = MOS[name]
    height = w / ng
    pitch = 0.38 + l
    if side > 0:
        place(name, x, -height / 2)
    strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
    gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
    for gx in gates:
        rect("GatPoly", gx - l / 2, height / 2, gx + l / 2, strap)
        square("Cont", gx, strap, 0.08)
    rect("GatPoly", gates[0] - 0.15, strap - 0.15, gates[-1] + 0.15, strap + 0.15)
    rect("Metal1", gates[0] - 0.13, strap - 0.13, max(gates[-1] + 0.13, strips[1] + 0.08), strap + 0.13)

    # Tie a diode's drains to its strap
    if diode:
        for dx in strips[1::2]:
            rect("Metal1", dx - 0.08, height / 2 - 0.1, dx + 0.08, strap)
    return strips, gates


def strip_via(x, y):
    rect("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square("Via1", x, y, 0.095)


def bias_block(x0):
    # Set the columns, the well's tap first
    tap = x0 + 0.3
    mb1 = x0 + 1.3
    mb2 = mb1 + width("MB1") + GAP
    mb3 = mb2 + width("MB2") + GAP
    mb5 = mb3 + width("MB3") + 2.2    # clear of the well
    mb4 = mb5 + width("MB5") + GAP
    sources = {"VDD": [tap], "VSS": []}

    # Place the PMOS under a common strap, in a well with its tap on the axis
    mb1_strips, mb1_gates = axis_mos("MB1", mb1, PMOS_STRAP, True)
    mb2_strips, _ = axis_mos("MB2", mb2, PMOS_STRAP, False)
    mb3_strips, mb3_gates = axis_mos("MB3", mb3, PMOS_STRAP, False)
    for strips in (mb1_strips, mb2_strips, mb3_strips):
        sources["VDD"] += strips[0::2]
    rect("Metal1", mb1_gates[0] - 0.13, PMOS_STRAP - 0.13, mb3_gates[-1] + 0.13, PMOS_STRAP + 0.13)
    rect("NWell", x0 - 0.2, -2.0, mb3 + width("MB3") + 0.31, 2.0)
    rect("Activ", tap - 0.15, -1.2, tap + 0.15, 1.2)
    rect("Metal1", tap - 0.13, -1.2, tap + 0.13, 1.2)
    for index in range(5):
        square("Cont", tap, (index - 2) * 0.36, 0.08)

    # Place the NMOS diodes and take TB up to its column from MB5's strap
    mb5_strap = finger("MB5") / 2 + 0.33
    mb5_strips, mb5_gates = axis_mos("MB5", mb5, mb5_strap, True)
    mb4_strips, _ = axis_mos("MB4", mb4, finger("MB4") / 2 + 0.33, True)
    sources["VSS"] += mb5_strips[0::2] + mb4_strips[0::2]
    column = mb5_gates[len(mb5_gates) // 2]
    stack(column, mb5_strap)
    via3(column, mb5_strap)

    # Join TB's drains on Metal2
    drains = mb3_strips[1::2] + mb5_strips[1::2]
    for dx in drains:
        strip_via(dx, TB_Y)
    rect("Metal2", drains[0] - 0.1, TB_Y - 0.145, drains[-1] + 0.1, TB_Y + 0.145)

    # Run CKB on Metal3 from MB2 past MB4 to the clock bias resistor
    rx, ry = spots["ckb"]
    stack(mb2_strips[1], CKB_Y)
    stack(mb4_strips[1], CKB_Y)
    rect("Metal2", rx - 0.1, CKB_Y, rx + 0.1, ry)
    via2(rx, CKB_Y)
    rect("Metal3", mb2_strips[1] - 0.145, CKB_Y - 0.145, rx + 0.145, CKB_Y + 0.145)

    # Join the sources along the axis, VDD up to its column and VSS to the axis shield
    for xs in sources.values():
        for sx in xs:
            strip_via(sx, 0)
        rect("Metal2", min(xs) - 0.1, -0.145, max(xs) + 0.1, 0.145)
    via2(tap, 0)
    via3(tap, 0)
    for sx in sources["VSS"][0::2]:
        via2(sx, 0)

    # Widen MB1's drain on the axis for the IB pin
    square("Metal1", mb1_strips[1], 0, 0.145)
    return {"vdd": tap, "tb": column, "vss": min(sources["VSS"]), "ib": mb1_strips[1]}


# Draw the block from both sides of the axis
for side in (1, -1):
    bias = bias_block(spots["bias"])
side = 1
spots.update(bias)

# Align each tail to the right edge, or to the TB column when it is shorter than the band
tail_pre_x = min(WIDTH - 1.5 - width("M21"), spots["tb"] - 1.0)
tail_driver_x = min(WIDTH - 1.5 - width("M15"), spots["tb"] - 1.0)
tb_span = (max(tail_pre_x, tail_driver_x) + 0.3, min(tail_pre_x + width("M21"), tail_driver_x + width("M15")) - 0.3)
assert tail_pre_x + width("M21") > spots["pre"] + 1.0, "pre-driver tail does not reach its pair"
assert tail_driver_x + width("M15") > spots["driver"] + 1.0, "driver tail does not reach its pair"


# Draw the tails of one half: the pre-driver tail stands on rail A, the driver tail hangs from rail B
def tails(q):
    global side
    side = -1 if q else 1
    dev = (lambda name: Q_DEVICE.get(name, name)) if q else (lambda name: name)
    for name, x, y0, strap_up in [(dev("M21"), tail_pre_x, TAIL_PRE_Y, True),
                                  (dev("M15"), tail_driver_x, TAIL_DRIVER_Y, False)]:
        kind, w, l, ng = MOS[name]
        height = w / ng
        pitch = 0.38 + l
        place(name, x, y0)
        strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        gates = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        strap = y0 + height + 0.33 if strap_up else y0 - 0.33
        rect("GatPoly", gates[0] - 0.15, strap - 0.15, gates[-1] + 0.15, strap + 0.15)
        for gx in gates:
            square("Cont", gx, strap, 0.08)
        rect("Metal1", gates[0] - 0.13, strap - 0.13, gates[-1] + 0.13, strap + 0.13)
        middle = y0 + height / 2
        for dx in strips[1::2]:
            rect("Metal1", dx - 0.105, middle - 0.145, dx + 0.105, middle + 0.145)
            square("Via1", dx, middle, 0.095)
        rect("Metal2", strips[1] - 0.1, middle - 0.145, strips[-2] + 0.1, middle + 0.145)
        for sx in strips[0::2]:
            if strap_up:
                rect("Metal1", sx - 0.08, RAIL_A + 0.6, sx + 0.08, y0)
            else:
                rect("Metal1", sx - 0.08, y0 + height, sx + 0.08, RAIL_B + 0.1)

    # Join the two gate straps as one TB bar
    rect("Metal1", tb_span[0], TAIL_PRE_Y + finger("M21") + 0.2, tb_span[1], TAIL_DRIVER_Y - 0.2)

    # Drop the pre-driver tail's drain to its pair's bar on Metal2
    rect("Metal2", spots["pre"] - 0.1, spots["pre_bar"], spots["pre"] + 0.1, TAIL_PRE_Y + finger("M21") / 2)

    # Drop the driver tail's drain to its pair's bar on Metal4, over the pre-driver tail
    drain_y = TAIL_DRIVER_Y + finger("M15") / 2
    for y in (spots["driver_bar"], drain_y):
        via2(spots["driver"], y)
        via3(spots["driver"], y)
    rect("Metal2", spots["driver"] - 0.3, spots["driver_bar"] - 0.145,
         spots["driver"] + 0.3, spots["driver_bar"] + 0.145)
    rect("Metal4", spots["driver"] - 0.2, spots["driver_bar"], spots["driver"] + 0.2, drain_y)

    # Lay the coupling capacitor over the tails, its bottom plate dropping to the clock track on Metal5
    cap = dev("CC1")
    cap_w, cap_l = CMIM[cap]
    cap_x, cap_y = spots["cap"] - 1.0, HALF - 0.6 - cap_l
    place(cap, cap_x, cap_y)
    track = side * track_y(Q_NET["CKPI"] if q else "CKPI")
    rect("Metal5", spots["cap"] - 0.3, track, spots["cap"] + 0.3, cap_y)
    via4(spots["cap"], track)
    via3(spots["cap"], track)
    labels.append((Q_NET["CKP"] if q else "CKP", cap_x + cap_w / 2, side * (cap_y + cap_l / 2), "TopMetal1"))


tails(False)
tails(True)
side = 1

# Draw the VSS rails with substrate taps, joined at both edges
for rail in (RAIL_A, RAIL_B, -RAIL_A - 0.7, -RAIL_B - 0.7):
    rect("Metal1", 0, rail, WIDTH, rail + 0.7)
    rect("Activ", 0.2, rail + 0.2, WIDTH - 0.2, rail + 0.5)
    rect("pSD", 0.1, rail + 0.05, WIDTH - 0.1, rail + 0.65)
    for index in range(int((WIDTH - 0.6) / 0.36)):
        square("Cont", 0.4 + index * 0.36, rail + 0.35, 0.08)
for x in (0, WIDTH - 0.7):
    rect("Metal1", x, -HALF, x + 0.7, HALF)

# Join TB and VDD across the halves on Metal4 columns
tb_y = TAIL_PRE_Y + finger("M21") + 0.6
for y in (tb_y, -tb_y):
    stack(spots["tb"], y)
    via3(spots["tb"], y)
rect("Metal4", spots["tb"] - 0.2, -tb_y, spots["tb"] + 0.2, tb_y)
for y in (VDD_Y + 0.35, -VDD_Y - 0.35):
    via3(spots["vdd"], y)
rect("Metal4", spots["vdd"] - 0.2, -VDD_Y - 0.35, spots["vdd"] + 0.2, VDD_Y + 0.35)

# Run a Metal2 stub from every terminal to its net's Metal3 track
ends = {}
for sign, stub_list in [(1, i_stubs), (-1, q_stubs)]:
    for net, x, y in stub_list:
        yt = track_y(net)
        if y is not None:
            rect("Metal2", x - 0.1, min(sign * y, yt), x + 0.1, max(sign * y, yt))
            via2(x, yt)
        low, high = ends.get(net, (x, x))
        ends[net] = (min(low, x), max(high, x))

# Give each net of a pair and its Q image the same Metal3 length
# Every latch net runs the union of the four spans, so XP, XN, YP and YN carry equal Metal3.
groups = [("XP", "XN", "YP", "YN"), ("CKPI", "CKNI"), ("TM", "TS"), ("HM", "HS"),
          ("PIP", "PIN", "PQP", "PQN"), ("IP", "IN", "QP", "QN")]
for group in groups:
    low = min(ends[net][0] for net in group)
    high = max(ends[net][1] for net in group)
    for net in group:
        ends[net] = (low, high)
for net, (low, high) in ends.items():
    yt = track_y(net)
    rect("Metal3", low - 0.145, yt - 0.145, high + 0.145, yt + 0.145)

# Draw the VSS shields to the right edge and tie them to the edge strap there
# The axis shield starts at the bias block, where it also takes the NMOS sources.
shield_low = min(ends[net][0] for net in ("CKPI", "CKNI")) - 0.145
for index in SHIELDS:
    for y in {TRACK_PITCH * index, -TRACK_PITCH * index}:
        rect("Metal3", spots["vss"] - 0.145 if index == 0 else shield_low, y - 0.145, WIDTH - 0.2, y + 0.145)
        stack(WIDTH - 0.35, y)

# Take the outputs up to Metal5 and out at the right edge
out_x = ends["IP"][1]
for net in ("IP", "IN", "QP", "QN"):
    yt = track_y(net)
    via3(out_x, yt)
    via4(out_x, yt)
    rect("Metal5", out_x - 0.2, yt - 0.25, WIDTH, yt + 0.25)
    labels.append((net, WIDTH - 0.3, yt, "Metal5"))

# Label the ports
labels += [("VSS", 0.35, RAIL_B + 0.35, "Metal1"), ("VDD", spots["vdd"], VDD_Y + 0.35, "Metal1"),
           ("IB", spots["ib"], 0, "Metal1")]
for net, x, y, metal in labels:
    square(metal + ".pin", x, y, 0.14)
    top.shapes(layer[metal + ".text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
assert len(ly.top_cells()) == 1, "a PCell variant was left unplaced"

# Write the GDS
root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
ly.write(os.path.join(root, "build", "gds", "div2_cml.gds"))
box = top.dbbox()
print(f"div2_cml: {box.width():.2f} x {box.height():.2f} um = {box.width() * box.height():.1f} um2")

# Write the picture
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "div2_cml.gds"))
view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.join(root, "doc", "plots"), exist_ok=True)
view.save_image(os.path.join(root, "doc", "plots", "div2_cml_layout.png"), 1400, 400)
