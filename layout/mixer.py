import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]
TEXT = 25  # label purpose on every metal

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixer")
pcells = {}


# FRAMES
# A frame maps local um to the cell, mirrored in x on the p side (sx = -1) and in y for the
# lower switch row, so each block is written once.

class Frame:
    def __init__(self, sx=1, sy=1, x=0.0, y=0.0):
        self.sx, self.sy, self.x, self.y = sx, sy, x, y

    def box(self, x1, y1, x2, y2):
        gx = sorted((self.x + self.sx * x1, self.x + self.sx * x2))
        gy = sorted((self.y + self.sy * y1, self.y + self.sy * y2))
        return pya.DBox(gx[0], gy[0], gx[1], gy[1])

    def rect(self, layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(self.box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        number = LAYERS[layer][0]
        place = pya.DTrans(self.x + self.sx * x, self.y + self.sy * y)
        top.shapes(layout.layer(number, TEXT)).insert(pya.DText(text, place))

    def device(self, kind, x, y, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in pcells:
            pcells[key] = layout.create_cell(kind, "SG13_dev", {name: str(value) for name, value in params.items()})
        mirror = {(1, 1): (0, False), (-1, 1): (180, True), (1, -1): (0, True), (-1, -1): (180, False)}
        angle, flip = mirror[self.sx, self.sy]
        place = pya.DCplxTrans(1, angle, flip, self.x + self.sx * x, self.y + self.sy * y)
        top.insert(pya.DCellInstArray(pcells[key].cell_index(), place))

    def vias(self, layer, x1, y1, x2, y2, size=0.19, space=0.29, margin=0.06):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        columns = max(1, int((x2 - x1 - 2 * margin + space) // (size + space)))
        rows = max(1, int((y2 - y1 - 2 * margin + space) // (size + space)))
        left = (x1 + x2 - columns * size - (columns - 1) * space) / 2
        bottom = (y1 + y2 - rows * size - (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = left + column * (size + space)
                y = bottom + row * (size + space)
                self.rect(layer, x, y, x + size, y + size)

    def stack(self, x1, y1, x2, y2, low, high):
        """Metal pads from Metal<low> to Metal<high> over one box, with vias between them."""
        for level in range(low, high + 1):
            self.rect(METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(VIAS[level - 1], x1, y1, x2, y2)



# MOS ROWS
# Fingers are vertical. Each device gets a poly strap with contacts above its active area
# and an M1 stub up to its gate line on Metal2; stripes reach the Metal2 buses through Via1.

def finger_pitch(index):
    return 0.15 + 0.51 * index


def mos(frame, kind, x, y, width, fingers, stripes, gate, buses, lines, stub=None):
    finger = width / fingers
    frame.device(kind, x, y, w=f"{width:g}u", l="0.13u", ng=fingers)
    for index, net in enumerate(stripes):
        if net not in buses:
            continue
        low, high = buses[net]
        centre = x + finger_pitch(index)
        frame.rect("Metal1", centre - 0.155, max(low, y), centre + 0.155, min(high, y + finger))
        frame.vias("Via1", centre - 0.155, max(low, y), centre + 0.155, min(high, y + finger))
    if gate is None:
        return
    gates = [x + 0.405 + 0.51 * index for index in range(fingers)]
    strap = y + finger + 0.10
    frame.rect("GatPoly", gates[0] - 0.15, strap, gates[-1] + 0.15, strap + 0.38)
    for centre in gates:
        frame.rect("Cont", centre - 0.08, strap + 0.15, centre + 0.08, strap + 0.31)
    frame.rect("Metal1", gates[0] - 0.13, strap + 0.10, gates[-1] + 0.13, strap + 0.36)
    low, high = lines[gate]
    centre = stub if stub is not None else (gates[0] + gates[-1]) / 2
    frame.rect("Metal1", centre - 0.155, strap + 0.10, centre + 0.155, high)
    frame.vias("Via1", centre - 0.155, low, centre + 0.155, high)


def bus(frame, layer, x1, x2, band):
    frame.rect(layer, x1, band[0], x2, band[1])


# CORE
# Transconductor row between the two switch rows. The lower row is the upper one mirrored,
# so both face the transconductor with their common-source buses.

ROW_T = 30.0
PART = 1.6
HALF = 3.2
TRACKS = [-5.6, -4.0, -2.4, -0.8, 0.8, 2.4, 4.0, 5.6]

centre = Frame()
t_buses = {"cs1": (0.3, 2.3), "vss": (3.0, 5.0), "cs2": (5.7, 7.7)}
t_lines = {"g1": (8.9, 9.3), "g2": (9.8, 10.2)}
t_frame = Frame(y=ROW_T)
for index, side in enumerate("ABBAABBA"):
    x = -6.4 + 0.14 + PART * index
    drain, gate = ("cs1", "g1") if side == "A" else ("cs2", "g2")
    mos(t_frame, "nmos", x, 0, 16, 2, ["vss", drain, "vss"], gate, t_buses, t_lines)
bus(t_frame, "Metal2", -6.4, 6.4, t_buses["cs1"])
bus(t_frame, "Metal2", -6.4, 6.4, t_buses["cs2"])
bus(t_frame, "Metal2", -7.9, 7.9, t_buses["vss"])
bus(t_frame, "Metal2", -12.0, 6.4, t_lines["g1"])
bus(t_frame, "Metal2", -6.4, 12.0, t_lines["g2"])

q_buses = {"cs": (0.3, 2.3), "out_p": (3.0, 5.0), "out_n": (5.7, 7.7)}
q_lines = {"lgp": (8.9, 9.3), "lgn": (9.8, 10.2)}
quads = [(Frame(sy=-1, y=ROW_T - 1.0), ["xm3", "xm4", "xm4", "xm3"]),
         (Frame(y=ROW_T + 11.0), ["xm5", "xm6", "xm6", "xm5"])]
switches = {"xm3": ("out_p", "lgp"), "xm4": ("out_n", "lgn"), "xm5": ("out_p", "lgn"), "xm6": ("out_n", "lgp")}
for frame, order in quads:
    for index, name in enumerate(order):
        drain, gate = switches[name]
        x = -6.4 + 0.94 + HALF * index
        mos(frame, "nmos", x, 0, 16, 2, ["cs", drain, "cs"], gate, q_buses, q_lines)
    bus(frame, "Metal2", -6.4, 6.4, q_buses["cs"])
    bus(frame, "Metal2", -9.2, 6.4, q_buses["out_p"])
    bus(frame, "Metal2", -6.4, 9.2, q_buses["out_n"])
    bus(frame, "Metal2", -10.5, 6.4, q_lines["lgp"])
    bus(frame, "Metal2", -6.4, 10.5, q_lines["lgn"])

# Common-source straps, cs1 down to the lower row and cs2 up to the upper row on the same tracks
for track in TRACKS:
    centre.rect("Metal3", track - 0.4, ROW_T - 3.3, track + 0.4, ROW_T + 2.3)
    centre.vias("Via2", track - 0.4, ROW_T - 3.3, track + 0.4, ROW_T - 1.3)
    centre.vias("Via2", track - 0.4, ROW_T + 0.3, track + 0.4, ROW_T + 2.3)
    centre.rect("Metal3", track - 0.4, ROW_T + 5.7, track + 0.4, ROW_T + 13.3)
    centre.vias("Via2", track - 0.4, ROW_T + 5.7, track + 0.4, ROW_T + 7.7)
    centre.vias("Via2", track - 0.4, ROW_T + 11.3, track + 0.4, ROW_T + 13.3)


# CORE SIDES
# Each side holds its output and LO verticals, its bias resistors and its two coupling capacitors.

LOAD_Y = 56.0
LOWER_LENGTH = 1.575
UPPER_LENGTH = 2.25
UPPER_Y = LOAD_Y + LOWER_LENGTH + 1.9
VDD_Y = UPPER_Y + UPPER_LENGTH
SIDES = {-1: dict(out="out_p", rf="rf_p", lo_port="lo_p"), 1: dict(out="out_n", rf="rf_n", lo_port="lo_n")}

for sign, nets in SIDES.items():
    side = Frame(sx=sign)

    # output vertical from the lower switch row to the loads
    lower, upper = ((ROW_T - 6.0, ROW_T - 4.0), (ROW_T + 14.0, ROW_T + 16.0)) if sign < 0 else \
        ((ROW_T - 8.7, ROW_T - 6.7), (ROW_T + 16.7, ROW_T + 18.7))
    side.rect("Metal3", 8.4, lower[0], 9.2, LOAD_Y)
    side.vias("Via2", 8.4, lower[0], 9.2, lower[1])
    side.vias("Via2", 8.4, upper[0], 9.2, upper[1])
    side.label("Metal3", nets["out"], 8.8, ROW_T + 5.0)

    # LO vertical joining both switch rows' gate lines
    low, high = (19.7, 50.3) if sign < 0 else (18.8, 51.2)
    side.rect("Metal3", 9.9, low, 10.5, high)
    side.vias("Via2", 9.9, low, 10.5, low + 0.4)
    side.vias("Via2", 9.9, high - 0.4, 10.5, high)

    # transconductor gate vertical
    gate_top = ROW_T + (9.3 if sign < 0 else 10.2)
    side.rect("Metal3", 11.2, 24.3, 12.0, gate_top)
    side.vias("Via2", 11.2, gate_top - 0.4, 12.0, gate_top)

    # RF coupling capacitor, bottom plate to the gate vertical
    side.device("cmim", 15.0, 4.0, w="25u", l="25u")
    side.label("TopMetal1", nets["rf"], 27.5, 16.5)
    side.rect("Metal5", 11.2, 26.5, 14.4, 27.5)
    side.stack(11.2, 26.5, 12.0, 27.5, 3, 5)

    # LO coupling capacitor, bottom plate to the LO vertical
    side.device("cmim", 15.0, 31.2, w="25u", l="25u")
    side.label("TopMetal1", nets["lo_port"], 27.5, 43.7)
    side.rect("Metal5", 9.9, 44.0, 14.4, 45.0)
    side.stack(9.9, 44.0, 10.5, 45.0, 3, 5)

    # gate bias resistor, vg below and the gate above
    side.device("rppd", 12.7, 5.0, w="0.5u", l="19u", b=0)
    side.rect("Metal1", 12.72, 4.0, 13.18, 4.87)
    side.stack(12.72, 4.0, 13.18, 4.6, 1, 2)
    side.rect("Metal1", 12.72, 24.13, 13.18, 24.9)
    side.stack(12.72, 24.3, 13.18, 24.9, 1, 3)
    side.rect("Metal3", 11.2, 24.3, 13.18, 24.9)

    # LO bias resistor, the LO vertical below through Metal4 and vsw above
    side.device("rppd", 12.7, 33.0, w="0.5u", l="19u", b=0)
    side.rect("Metal1", 12.72, 32.1, 13.18, 32.87)
    side.stack(12.72, 32.1, 13.18, 32.7, 1, 4)
    side.rect("Metal4", 9.9, 32.1, 13.18, 32.7)
    side.stack(9.9, 32.1, 10.5, 32.7, 3, 4)
    side.rect("Metal1", 12.72, 52.13, 13.18, 53.1)
    side.stack(12.72, 52.6, 13.18, 53.1, 1, 2)

    # substrate tie beside the transconductor, and the vss vertical up to the decode rail
    side.device("ptap1", 6.9, ROW_T + 0.5, w="1u", l="7u")
    side.stack(6.98, ROW_T + 3.0, 7.82, ROW_T + 5.0, 1, 3)
    side.rect("Metal3", 6.98, ROW_T + 3.0, 7.82, 78.3)

    # LOADS
    # Lower part from the output up to the trim tap, upper part from the tap to vdd
    side.device("rppd", 5.5, LOAD_Y, w="4u", l=f"{LOWER_LENGTH:g}u", b=0)
    side.device("rppd", 5.5, UPPER_Y, w="4u", l=f"{UPPER_LENGTH:g}u", b=0)
    side.rect("Metal1", 5.52, LOAD_Y - 0.7, 9.48, LOAD_Y - 0.13)
    side.stack(8.4, LOAD_Y - 0.7, 9.2, LOAD_Y - 0.13, 1, 3)
    side.rect("Metal1", 4.7, LOAD_Y + LOWER_LENGTH + 0.13, 9.48, UPPER_Y - 0.13)
    side.rect("Metal1", 4.7, LOAD_Y + LOWER_LENGTH + 0.13, 5.2, 64.85)
    side.rect("Metal1", 5.52, VDD_Y + 0.13, 9.48, VDD_Y + 0.9)
    side.stack(8.4, VDD_Y + 0.3, 9.4, VDD_Y + 0.9, 1, 4)

centre.rect("Metal2", -13.18, 4.0, 13.18, 4.6)
centre.label("Metal2", "vg", 0.0, 4.3)
centre.rect("Metal2", -13.18, 52.6, 13.18, 53.1)
centre.label("Metal2", "vsw", 0.0, 52.85)
centre.rect("Metal4", -13.4, VDD_Y + 0.3, 13.4, VDD_Y + 0.9)
centre.label("Metal4", "vdd", 0.0, VDD_Y + 0.6)


# TRIM ARRAYS
# One rhigh unit a strip, with a shorted dummy at each end. The tap bar runs under the
# array and each bit's units share a bar on top that its switch reaches.

UNIT = 1.5
UNIT_LENGTH = 14.5
ARRAY_X = 14.0
ARRAY_Y = 65.0
SWITCH_Y = ARRAY_Y + UNIT_LENGTH + 2.6
LINE_Y = [88.0 + 0.8 * bit for bit in range(5)]
roles = ["dummy"] + [bit for bit in range(5) for _ in range(2 ** bit)] + ["dummy"]

for sign in SIDES:
    side = Frame(sx=sign)
    lefts = [ARRAY_X + UNIT * index for index in range(len(roles))]
    for left, role in zip(lefts, roles):
        side.device("rhigh", left, ARRAY_Y, w="0.5u", l=f"{UNIT_LENGTH:g}u", b=0)
        if role == "dummy":
            side.rect("Metal1", left + 0.02, ARRAY_Y - 0.2, left + 0.48, ARRAY_Y + UNIT_LENGTH + 0.41)
    side.rect("Metal1", 4.7, ARRAY_Y - 1.0, lefts[-1] + 0.48, ARRAY_Y - 0.15)

    for bit in range(5):
        units = [left for left, role in zip(lefts, roles) if role == bit]
        group = (units[0] - 0.28, units[-1] + 0.78)
        middle = (units[0] + units[-1] + 0.5) / 2
        side.rect("Metal1", group[0], ARRAY_Y + UNIT_LENGTH + 0.15, group[1], ARRAY_Y + UNIT_LENGTH + 1.1)

        # switch over the middle of its units
        width = 0.6 * 2 ** bit
        fingers = 2 if bit == 4 else 1
        extent = 0.3 + 0.51 * fingers
        x = middle - extent / 2
        stripes = ["vdd", "drain", "vdd"][: fingers + 1]
        lines = {"drive": (LINE_Y[bit], LINE_Y[bit] + 0.4)}
        mos(side, "pmos", x, SWITCH_Y, width, fingers, stripes, "drive", {"vdd": (SWITCH_Y + 0.05, SWITCH_Y + 0.55)}, lines)
        drain = x + finger_pitch(1)
        side.rect("Metal1", drain - 0.08, ARRAY_Y + UNIT_LENGTH + 1.0, drain + 0.08, SWITCH_Y + 0.1)
        side.rect("Metal2", 2.0 + 2.0 * bit - 0.3, LINE_Y[bit], x + 0.66 + 0.3 if fingers == 2 else x + 0.405 + 0.3, LINE_Y[bit] + 0.4)
        if bit:
            side.device("ntap1", x + extent + 0.6, SWITCH_Y - 0.2, w="1u", l="1u")
            side.stack(x + extent + 0.68, SWITCH_Y + 0.05, x + extent + 1.52, SWITCH_Y + 0.55, 1, 2)

    side.rect("Metal2", 12.8, SWITCH_Y + 0.05, lefts[-1], SWITCH_Y + 0.55)
    side.rect("NWell", ARRAY_X - 0.6, SWITCH_Y - 0.6, lefts[-1] + 0.8, SWITCH_Y + 5.2)

    # vdd from the loads up to the switch row and the decode rail
    side.rect("Metal4", 12.8, VDD_Y + 0.3, 13.4, SWITCH_Y + 0.55)
    side.stack(12.8, SWITCH_Y + 0.05, 13.4, SWITCH_Y + 0.55, 2, 4)
    side.rect("Metal2", 12.8, SWITCH_Y + 0.05, 13.4, 86.6)
    side.stack(12.8, 86.0, 13.4, 86.6, 1, 2)


# TRIM DECODE
# Each NAND is one two-finger PMOS over one two-finger NMOS with the polys joined. The inputs
# cross on Metal2 between them, and the output climbs on Metal3 to its switch's gate line.

RAIL_VSS = (77.7, 78.3)
N_Y = 78.9
P_Y = 85.1
RAIL_VDD = (86.0, 86.6)
INPUTS = {name: 79.9 + 0.7 * index for index, name in enumerate(["t0", "t1", "t2", "t3", "t4", "t5", "t5b"])}


def poly_input(frame, centre, net):
    line = INPUTS[net] + 0.15
    frame.rect("GatPoly", centre - 0.065, N_Y + 0.1, centre + 0.065, P_Y - 0.1)
    frame.rect("GatPoly", centre - 0.15, line - 0.15, centre + 0.15, line + 0.15)
    frame.rect("Cont", centre - 0.08, line - 0.08, centre + 0.08, line + 0.08)
    frame.rect("Metal1", centre - 0.13, line - 0.18, centre + 0.13, line + 0.18)
    frame.vias("Via1", centre - 0.13, line - 0.18, centre + 0.13, line + 0.18, margin=0.03)


def stripe_stack(frame, centre, bottom, height):
    middle = bottom + height / 2
    frame.stack(centre - 0.155, middle - 0.245, centre + 0.155, middle + 0.245, 1, 3)


decode = Frame()
for column in range(-5, 6):
    x = 2.0 * column - 0.66
    if column == 0:
        decode.device("pmos", x, P_Y, w="0.6u", l="0.13u", ng=1)
        decode.device("nmos", x, N_Y, w="0.3u", l="0.13u", ng=1)
        poly_input(decode, x + 0.405, "t5")
        decode.rect("Metal1", x + 0.07, P_Y, x + 0.23, RAIL_VDD[1])
        decode.rect("Metal1", x + 0.07, RAIL_VSS[0], x + 0.23, N_Y + 0.3)
        stripe_stack(decode, x + 0.66, P_Y, 0.6)
        stripe_stack(decode, x + 0.66, N_Y, 0.3)
        decode.rect("Metal3", x + 0.505, N_Y, x + 0.815, P_Y + 0.6)
        decode.vias("Via2", x + 0.505, INPUTS["t5b"], x + 0.815, INPUTS["t5b"] + 0.3, margin=0.055)
        continue
    bit = abs(column) - 1
    enable = "t5b" if column < 0 else "t5"
    decode.device("pmos", x, P_Y, w="0.6u", l="0.13u", ng=2)
    decode.device("nmos", x, N_Y, w="0.6u", l="0.13u", ng=2)
    poly_input(decode, x + 0.405, f"t{bit}")
    poly_input(decode, x + 0.915, enable)
    decode.rect("Metal1", x + 0.07, P_Y, x + 0.23, RAIL_VDD[1])
    decode.rect("Metal1", x + 1.09, P_Y, x + 1.25, RAIL_VDD[1])
    decode.rect("Metal1", x + 1.09, RAIL_VSS[0], x + 1.25, N_Y + 0.3)
    stripe_stack(decode, x + 0.66, P_Y, 0.3)
    stripe_stack(decode, x + 0.15, N_Y, 0.3)
    decode.rect("Metal1", x + 0.505, N_Y - 0.05, x + 0.815, N_Y + 0.35)
    decode.rect("Metal3", x + 0.505, N_Y + 0.15 - 0.245, x + 0.815, LINE_Y[bit] + 0.4)
    decode.rect("Metal3", x - 0.005, N_Y + 0.15 - 0.245, x + 0.815, N_Y + 0.15 + 0.245)
    decode.vias("Via2", x + 0.505, LINE_Y[bit], x + 0.815, LINE_Y[bit] + 0.4, margin=0.06)

for net, y in INPUTS.items():
    decode.rect("Metal2", -12.0, y, 12.0, y + 0.3)
    if net != "t5b":
        decode.label("Metal2", net, -11.8, y + 0.15)
decode.rect("Metal1", -12.2, RAIL_VDD[0], 13.4, RAIL_VDD[1])
decode.rect("Metal1", -13.4, RAIL_VDD[0], -12.2, RAIL_VDD[1])
decode.rect("Metal1", -12.2, RAIL_VSS[0], 12.2, RAIL_VSS[1])
decode.label("Metal1", "vss", 0.0, sum(RAIL_VSS) / 2)
decode.rect("NWell", -12.6, P_Y - 0.5, 12.6, RAIL_VDD[1] + 0.3)
for sign in (-1, 1):
    tie = Frame(sx=sign)
    tie.device("ntap1", 11.2, P_Y - 0.1, w="1u", l="1u")
    tie.rect("Metal1", 11.28, P_Y, 12.12, RAIL_VDD[1])
    tie.device("ptap1", 11.2, RAIL_VSS[0] - 0.2, w="1u", l="1u")
    tie.stack(6.98, RAIL_VSS[0], 7.82, RAIL_VSS[1], 1, 3)


# OUTPUT
os.makedirs("build/layout", exist_ok=True)
top.write("build/layout/mixer.gds")
