# Quadrature converter layout
import os
import pya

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


def rect(name, x1, y1, x2, y2):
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


def place(name, params, x, y, rotation=pya.DTrans.R0):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, pya.DVector(x, y))))


# Set the floor plan
VSS_TOP = 0.7            # VSS rail is y 0 .. 0.7
NMOS_Y = 1.6             # every NMOS active starts here
SOURCE_BAR = (0.95, 1.2) # shared sources of the two pairs
TRACK_Y0, TRACK_PITCH = 4.5, 0.6
PMOS_TOP = 11.6          # every PMOS active ends here
VDD_BOTTOM, VDD_TOP = 12.3, 13.0
WELL = (16.37, 35.75)    # NWell of the PMOS row
WIDTH = 36.5

stubs = []               # (net, x, y) where a Metal2 stub leaves for its track


# Place a transistor with its gate strap, drain bar and source straps; mirror puts its outer side on the right
def mos(kind, w, l, ng, x, net_gate, net_drain, source, mirror=False, gate_index=0):
    height = w / ng
    pitch = 0.38 + l
    span = 0.3 + ng * pitch
    sign = -1 if mirror else 1
    origin = x + span if mirror else x
    nmos = kind == "nmos"
    y0 = NMOS_Y if nmos else PMOS_TOP - height
    place(kind, {"w": f"{w}u", "l": f"{l}u", "ng": ng}, origin, y0,
          pya.DTrans.M90 if mirror else pya.DTrans.R0)
    strips = [origin + sign * (0.15 + i * pitch) for i in range(ng + 1)]
    gates = [origin + sign * (0.34 + l / 2 + i * pitch) for i in range(ng)]
    outer = min(strips) - 0.5 if not mirror else max(strips) + 0.5
    diode = net_gate == net_drain

    # Strap the gates on the channel side
    if nmos:
        poly, cont, metal = (y0 + height + 0.18, y0 + height + 0.48), y0 + height + 0.33, y0 + height + 0.33
    else:
        poly, cont, metal = (y0 - 0.48, y0 - 0.18), y0 - 0.33, y0 - 0.33
    rect("GatPoly", min(gates) - 0.15, poly[0], max(gates) + 0.15, poly[1])
    for gx in gates:
        square("Cont", gx, cont, 0.08)
    rect("Metal1", min(gates) - 0.13, metal - 0.13, max(gates) + (0.33 if ng == 1 else 0.13), metal + 0.13)
    gate_x = gates[gate_index]
    via1(gate_x, metal)
    stubs.append((net_gate, gate_x, metal))

    # Join the drains on Metal2, leaving on the outer side or, for a diode, through the gate
    middle = y0 + height / 2
    drains = strips[1::2]
    for dx in drains:
        rect("Metal1", dx - 0.105, middle - 0.145, dx + 0.105, middle + 0.145)
        square("Via1", dx, middle, 0.095)
    if diode:
        outer = gate_x
        rect("Metal2", gate_x - 0.1, min(middle, metal), gate_x + 0.1, max(middle, metal))
    else:
        stubs.append((net_drain, outer, middle))
    rect("Metal2", min(drains + [outer]) - 0.1, middle - 0.145, max(drains + [outer]) + 0.1, middle + 0.145)

    # Run the sources to their rail or to the pair's bar
    for sx in strips[0::2]:
        if not nmos:
            rect("Metal1", sx - 0.08, y0 + height, sx + 0.08, VDD_BOTTOM + 0.1)
        elif source == "VSS":
            rect("Metal1", sx - 0.08, VSS_TOP - 0.1, sx + 0.08, y0)
        else:
            rect("Metal1", sx - 0.08, SOURCE_BAR[0], sx + 0.08, y0)


# Draw the rails with substrate and well taps
rect("Metal1", 0, 0, WIDTH, VSS_TOP)
rect("Activ", 0.2, 0.2, WIDTH - 0.2, 0.5)
rect("pSD", 0.1, 0.05, WIDTH - 0.1, 0.65)
for index in range(int((WIDTH - 0.6) / 0.36)):
    square("Cont", 0.4 + index * 0.36, 0.35, 0.08)
rect("Metal1", 0, VDD_BOTTOM, WIDTH, VDD_TOP)
rect("NWell", WELL[0], PMOS_TOP - 2.31, WELL[1], VDD_TOP + 0.1)
rect("Activ", WELL[0] + 0.3, VDD_BOTTOM + 0.2, WELL[1] - 0.3, VDD_BOTTOM + 0.5)
for index in range(int((WELL[1] - WELL[0] - 1.0) / 0.36)):
    square("Cont", WELL[0] + 0.5 + index * 0.36, VDD_BOTTOM + 0.35, 0.08)

# Place the input pair, mirrored about x = 12.7
# It has no dummy fingers: M1 faces the resistors and M2 faces M3, 1.4 um away on either side.
mos("nmos", 10, 0.2, 5, 9.0, "INP", "N1", "S1")
mos("nmos", 10, 0.2, 5, 13.2, "INN", "P1", "S1", mirror=True)
rect("Metal1", 9.07, SOURCE_BAR[0], 16.33, SOURCE_BAR[1])
via1(12.7, sum(SOURCE_BAR) / 2)
stubs.append(("S1", 12.7, sum(SOURCE_BAR) / 2))

# Place the second pair, mirrored about x = 19.62
mos("nmos", 4, 0.13, 2, 17.8, "P1", "A", "S2")
mos("nmos", 4, 0.13, 2, 20.12, "N1", "B", "S2", mirror=True)
rect("Metal1", 17.87, SOURCE_BAR[0], 21.37, SOURCE_BAR[1])
via1(19.62, sum(SOURCE_BAR) / 2)
stubs.append(("S2", 19.62, sum(SOURCE_BAR) / 2))

# Place the mirror load above the second pair
# M5 takes its drain through its own gate stub and M6 leaves on the outer side, so the load is not mirrored.
mos("pmos", 8, 0.13, 4, 16.78, "A", "A", "VDD", gate_index=-1)
mos("pmos", 8, 0.13, 4, 20.12, "A", "B", "VDD", mirror=True, gate_index=-1)

# Place the inverter chain
for x, (wn, ngn, wp, ngp), (net_in, net_out) in [
        (24.5, (3, 2, 6, 3), ("BI", "C")),
        (27.5, (3, 2, 6, 3), ("C", "D")),
        (30.5, (2, 1, 4, 2), ("D", "E")),
        (33.0, (4, 2, 8, 4), ("E", "O"))]:
    mos("nmos", wn, 0.13, ngn, x, net_in, net_out, "VSS")
    mos("pmos", wp, 0.13, ngp, x, net_in, net_out, "VDD")

# Stand the load and tail resistors between the rails
BODY_Y = 1.7
for x, length, low, high in [(0.6, 7.5, "N1", "VDD"), (2.6, 7.5, "P1", "VDD"),
                             (4.6, 6.5, "VSS", "S1"), (6.6, 6.5, "VSS", "S2")]:
    place("rppd", {"w": "1u", "l": f"{length}u"}, x, BODY_Y)
    bottom, upper = BODY_Y - 0.28, BODY_Y + length + 0.28
    if low == "VSS":
        rect("Metal1", x + 0.02, VSS_TOP - 0.1, x + 0.98, bottom)
    else:
        via1(x + 0.5, bottom)
        stubs.append((low, x + 0.5, bottom))
    if high == "VDD":
        rect("Metal1", x + 0.02, upper, x + 0.98, VDD_BOTTOM + 0.1)
    else:
        via1(x + 0.5, upper)
        stubs.append((high, x + 0.5, upper))

# Lay the feedback resistor above the VDD rail, its ends clear of the PMOS row
R5_X, R5_Y = 35.38, 14.0
place("rppd", {"w": "0.5u", "l": "20u"}, R5_X, R5_Y, pya.DTrans.R90)
for net, x in [("C", R5_X - 20.28), ("BI", R5_X + 0.28)]:
    via1(x, R5_Y + 0.25)
    stubs.append((net, x, R5_Y + 0.25))

# Assign the channel tracks
# INP and INN have S1 between them and N1 and P1 have A, to keep the differential coupling low.
# INP has one quiet neighbour and INN two, so Magic puts about 1.3 fF more on INN.
TRACK = {"INP": 0, "S1": 1, "INN": 2, "S2": 3, "N1": 4, "A": 5, "P1": 6, "BI": 7,
         "B": 0, "C": 1, "D": 2, "E": 3, "O": 4}
track_y = {net: TRACK_Y0 + TRACK_PITCH * index for net, index in TRACK.items()}

# Lay the coupling capacitor over the channel, top plate B and bottom plate BI
place("cmim", {"w": "5.1u", "l": "5.1u"}, 15.0, track_y["B"] - 0.85)
rect("Metal5", 20.7, track_y["BI"] - 0.25, 24.25, track_y["BI"] + 0.25)
stubs.append(("BI", 24.0, None))
rect("TopMetal1", 20.07, track_y["B"] - 0.82, 23.12, track_y["B"] + 0.82)
square("TopVia1", 22.3, track_y["B"], 0.21)
square("Metal5", 22.3, track_y["B"], 0.31)
stubs.append(("B", 22.3, None))
for x, net in [(24.0, "BI"), (22.3, "B")]:
    for cut in ("Via3", "Via4"):
        square(cut, x, track_y[net], 0.095)
    square("Metal4", x, track_y[net], 0.2)

# Run a Metal2 stub from every terminal to its net's Metal3 track
ends = {}
for net, x, y in stubs:
    yt = track_y[net]
    if y is None:
        square("Metal3", x, yt, 0.145)
    else:
        rect("Metal2", x - 0.1, min(y, yt), x + 0.1, max(y, yt))
        via2(x, yt)
    low, high = ends.get(net, (x, x))
    ends[net] = (min(low, x), max(high, x))

# Run INP on to INN's length and P1 on to N1's, so that each pair carries equal Metal3
ends["INN"] = (0, ends["INN"][1])
ends["INP"] = ends["INN"]
ends["P1"] = (ends["P1"][0], ends["P1"][0] + ends["N1"][1] - ends["N1"][0])
ends["O"] = (ends["O"][0], WIDTH)
for net, (low, high) in ends.items():
    rect("Metal3", max(low - 0.145, 0), track_y[net] - 0.145, min(high + 0.145, WIDTH), track_y[net] + 0.145)

# Label the ports; IB is not connected inside
IB_Y = TRACK_Y0 + TRACK_PITCH * 7
rect("Metal3", 0, IB_Y - 0.145, 1.0, IB_Y + 0.145)
for net, x, y, metal in [("VSS", 0.5, VSS_TOP / 2, "Metal1"), ("VDD", 0.5, (VDD_BOTTOM + VDD_TOP) / 2, "Metal1"),
                         ("INP", 0.3, track_y["INP"], "Metal3"), ("INN", 0.3, track_y["INN"], "Metal3"),
                         ("O", WIDTH - 0.3, track_y["O"], "Metal3"), ("IB", 0.3, IB_Y, "Metal3")]:
    square(metal + ".pin", x, y, 0.14)
    top.shapes(layer[metal + ".text"]).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))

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
view.save_image(os.path.join(root, "doc", "plots", "qconv_layout.png"), 1200, 500)
