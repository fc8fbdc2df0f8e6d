import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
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
# A frame maps local um to the cell, mirrored in x (sx = -1) or in y (sy = -1) about its origin,
# so each block is written once for every side, half or quadrant it stands for.

class Frame:
    def __init__(self, sx=1, sy=1, x=0.0, y=0.0):
        self.sx, self.sy, self.x, self.y = sx, sy, x, y

    def sub(self, sx=1, sy=1, x=0.0, y=0.0):
        return Frame(self.sx * sx, self.sy * sy, self.x + self.sx * x, self.y + self.sy * y)

    def box(self, x1, y1, x2, y2):
        gx = sorted((self.x + self.sx * x1, self.x + self.sx * x2))
        gy = sorted((self.y + self.sy * y1, self.y + self.sy * y2))
        return pya.DBox(gx[0], gy[0], gx[1], gy[1])

    def rect(self, layer, x1, y1, x2, y2):
        top.shapes(layout.layer(*LAYERS[layer])).insert(self.box(x1, y1, x2, y2))

    def plate(self, layer, boxes, holes, space):
        region = pya.Region()
        for box in boxes:
            region += pya.Region(self.box(*box).to_itype(layout.dbu))
        for hole in holes:
            region -= pya.Region(self.box(*hole).enlarged(space, space).to_itype(layout.dbu))
        top.shapes(layout.layer(*LAYERS[layer])).insert(region.merged())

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

    def stack(self, x1, y1, x2, y2, low, high, skip=()):
        """Metal pads from Metal<low> to Metal<high> over one box, with vias between them.
        Levels in skip already have metal there and get no pad."""
        for level in range(low, high + 1):
            if level not in skip:
                self.rect(METALS[level - 1], x1, y1, x2, y2)
        for level in range(low, high):
            self.vias(VIAS[level - 1], x1, y1, x2, y2)


# MOS ROWS
# Fingers are vertical. Each device gets a poly strap with contacts beyond its active area
# and an M1 stub on to its gate line on Metal2; stripes reach the Metal2 buses through Via1.

def finger_pitch(index):
    return 0.15 + 0.51 * index


def mos(frame, kind, x, y, width, fingers, stripes, gate, buses, lines):
    finger = width / fingers
    frame.device(kind, x, y, w=f"{width:g}u", l="0.13u", ng=fingers)
    for index, net in enumerate(stripes):
        if net not in buses:
            continue
        low, high = buses[net]
        centre = x + finger_pitch(index)
        frame.rect("Metal1", centre - 0.155, max(low, y), centre + 0.155, min(high, y + finger))
        frame.vias("Via1", centre - 0.155, max(low, y), centre + 0.155, min(high, y + finger))
    gates = [x + 0.405 + 0.51 * index for index in range(fingers)]
    strap = y + finger + 0.10
    frame.rect("GatPoly", gates[0] - 0.15, strap, gates[-1] + 0.15, strap + 0.38)
    for centre in gates:
        frame.rect("Cont", centre - 0.08, strap + 0.15, centre + 0.08, strap + 0.31)
    frame.rect("Metal1", gates[0] - 0.13, strap + 0.10, gates[-1] + 0.13, strap + 0.36)
    low, high = lines[gate]
    centre = (gates[0] + gates[-1]) / 2
    frame.rect("Metal1", centre - 0.155, strap + 0.36, centre + 0.155, high)
    frame.vias("Via1", centre - 0.155, low, centre + 0.155, high)


def bus(frame, layer, x1, x2, band):
    frame.rect(layer, x1, band[0], x2, band[1])


# FLOOR PLAN
# The core is drawn for its lower half in LOWER, local y growing away from the core centre,
# and again turned through 180 degrees with cs1, g1 and the outputs swapped. The turn is the
# double-balanced mixer's own symmetry with the LO held, so the parasitics of cs1 and cs2, g1
# and g2 and the two outputs match by construction. Left and right are mirror images with
# the outputs and the LO swapped, except at the two crossings in the middle of each switch row.

CORE_Y = 17.4
LOWER = Frame(sy=-1, y=CORE_Y)
TURN = {"cs1": "cs2", "g1": "g2", "out_p": "out_n", "out_n": "out_p"}


def turned(frame):
    return Frame(-frame.sx, -frame.sy, -frame.x, 2 * CORE_Y - frame.y)


# side channels, distances from the middle of the cell
RING_X = (7.55, 8.55)  # substrate ring beside the switch rows and the transconductor
SHIELD_X = (6.98, 13.0)
OUT_X = (8.3, 9.1)
INNER_GUARD_X = (9.7, 10.2)
LO_X = (10.8, 11.6)
OUTER_GUARD_X = (12.2, 12.7)
WALL_X = (12.2, 13.2)
GATE_X = (13.6, 14.4)
PLATE_X = 14.4  # Metal5 edge of the coupling capacitors
CAP_X = 15.0
BIAS_X = 41.2

# coupling capacitors, the RF pair centred on the core and the LO pair above it
CAP_SIDE = 25.0
CAP_GAP = 4.0  # room for a grounded TopMetal1 strip between the RF and LO plates
RF_CAP_Y = CORE_Y - CAP_SIDE / 2
LO_CAP_Y = CORE_Y + CAP_SIDE / 2 + CAP_GAP
GAP_Y = CORE_Y + CAP_SIDE / 2 + CAP_GAP / 2
LO_TAP = (LO_CAP_Y - 0.3, LO_CAP_Y + 0.5)
BIAS_LENGTH = 19.0
VG_Y = (RF_CAP_Y - 1.5, RF_CAP_Y - 1.0)
VSW_Y = (LO_CAP_Y + CAP_SIDE + 1.2, LO_CAP_Y + CAP_SIDE + 1.7)
VSS_X = (11.7, 12.1)  # vss from the plate up to the decode, between two trim units
VDD_X = (13.3, 13.7)  # vdd from the loads up to the trim switches, between two trim units


# TRANSCONDUCTOR
# xm1 takes the units at ABBABAAB positions A and xm2 the rest, so each pair has its centroid
# in the middle and the turn maps xm1 onto xm2. cs1 and g1 lie below the row, cs2 and g2 above.

T_PITCH = 1.6
T_EDGE = 6.4
T_UNITS = [-T_EDGE + 0.14 + T_PITCH * index for index in (0, 3, 5, 6)]
T_DRAIN = (1.8, 2.6)
T_VSS = (-1.0, 1.0)
T_GATE = (4.6, 5.0)
GATE_END = 4.5  # the gate line stops short of the right-hand strap
STRAP_X = (5.3, 6.1)  # cs straps at both ends of the row, clear of the Metal3 plate


# SWITCH QUAD
# Each switch row is eight units of 8 um in ABBABAAB order, with cs on the shared middle stripe
# of each unit. The left half has the near output and LO tracks on one switch and the right
# half on the other, so the two halves are mirror images and each switch sees one near and one
# far track.

QUAD_Y = 6.1
Q_UNITS = [1.0 + T_PITCH * index for index in range(4)]
Q_INNER = 0.85
Q_OUTER = 7.27
Q_CS = (0.1, 0.7)
CS_X = (1.5, 6.75)
FENCE = (5.5, 6.8)
Q_NEAR = (1.35, 2.35)
Q_FAR = (2.7, 3.7)
L_NEAR = (4.9, 5.3)
L_FAR = (5.7, 6.1)
CORE_EDGE = QUAD_Y + L_FAR[1]


def quadrant(frame, cs, near, far):
    for index, x in enumerate(Q_UNITS):
        drain, gate = near if index in (0, 3) else far
        buses = {cs: Q_CS, near[0]: Q_NEAR, far[0]: Q_FAR}
        mos(frame, "nmos", x, 0, 8, 2, [drain, cs, drain], gate, buses, {near[1]: L_NEAR, far[1]: L_FAR})
    bus(frame, "Metal2", CS_X[0], CS_X[1], Q_CS)
    for band in (Q_NEAR, Q_FAR, L_NEAR, L_FAR):
        bus(frame, "Metal2", Q_INNER, Q_OUTER, band)

    # near output track out under its vertical
    frame.rect("Metal2", Q_OUTER, Q_NEAR[0], OUT_X[1], Q_NEAR[1])


def crossing(frame, near, far, first, second, jumper):
    """Swaps two tracks in the middle of a row: first runs from near on the left to far on the
    right, second the other way, and jumper climbs to Metal3 over the other one's jog. near is
    the lower band in the frame."""
    stays = second if jumper == first else first
    left, right = (near, far) if stays == first else (far, near)
    frame.rect("Metal2", -Q_INNER, left[0], -0.15, left[1])
    frame.rect("Metal2", -0.15, near[0], 0.15, far[1])
    frame.rect("Metal2", 0.15, right[0], Q_INNER, right[1])
    for x1, x2, band in ((-Q_INNER, -0.45, right), (0.45, Q_INNER, left)):
        frame.rect("Metal2", x1, band[0], x2, band[1])
        frame.vias("Via2", x1, band[0], x2, band[1])
    frame.rect("Metal3", -Q_INNER, near[0], Q_INNER, far[1])


def core_half(frame, net):
    # transconductor units
    for x in T_UNITS:
        mos(frame, "nmos", x, -4.0, 16, 2, ["vss", net("cs1"), "vss"], net("g1"),
            {net("cs1"): T_DRAIN, "vss": T_VSS}, {net("g1"): T_GATE})
    bus(frame, "Metal2", -STRAP_X[1], STRAP_X[1], T_DRAIN)

    # gate line out to the RF coupling capacitor
    frame.rect("Metal2", -GATE_X[0], T_GATE[0], GATE_END, T_GATE[1])
    frame.stack(-GATE_X[1], T_GATE[0] - 0.2, -GATE_X[0], T_GATE[1] + 0.2, 2, 5)

    # straps from the drain bus to the switch row's cs bands, one at each end of the row
    # One strap crosses the gate line, once, where the line leaves for its capacitor.
    cs_band = (QUAD_Y + Q_CS[0], QUAD_Y + Q_CS[1])
    for sx in (-1, 1):
        end = frame.sub(sx=sx)
        end.rect("Metal3", STRAP_X[0], T_DRAIN[0], STRAP_X[1], cs_band[1])
        end.vias("Via2", STRAP_X[0], T_DRAIN[0], STRAP_X[1], T_DRAIN[1])
        end.vias("Via2", STRAP_X[0], cs_band[0], STRAP_X[1], cs_band[1])

    # switch row
    quadrant(frame.sub(sx=-1, y=QUAD_Y), net("cs1"), (net("out_p"), "lgp"), (net("out_n"), "lgn"))
    quadrant(frame.sub(sx=1, y=QUAD_Y), net("cs1"), (net("out_n"), "lgn"), (net("out_p"), "lgp"))
    crossing(frame.sub(y=QUAD_Y), Q_NEAR, Q_FAR, net("out_p"), net("out_n"), net("out_n"))

    # grounded fence between the gate line and the output track leaving the row, tied to the ring
    for sx in (-1, 1):
        fence = frame.sub(sx=sx)
        fence.rect("Metal2", Q_OUTER + 0.35, FENCE[0], SHIELD_X[1], FENCE[1])
        fence.vias("Via1", RING_X[0] + 0.08, FENCE[0], RING_X[1] - 0.08, FENCE[1])
        fence.vias("Via2", Q_OUTER + 0.35, FENCE[0], SHIELD_X[1], FENCE[1])


core_half(LOWER, lambda name: name)
core_half(turned(LOWER), lambda name: TURN.get(name, name))

# LO crossings
# The upper one is the lower one mirrored rather than turned, so each LO net climbs once.
crossing(LOWER.sub(y=QUAD_Y), L_NEAR, L_FAR, "lgp", "lgn", "lgp")
crossing(Frame(y=CORE_Y + QUAD_Y), L_NEAR, L_FAR, "lgn", "lgp", "lgn")

centre = Frame()
centre.rect("Metal2", -RING_X[1], CORE_Y + T_VSS[0], RING_X[1], CORE_Y + T_VSS[1])

# SUBSTRATE RING
# Ties on all four sides of the transconductor and both switch rows, their Metal1 joined at the
# corners, held at vss through the centre band and the fences.
RING_Y = 12.6  # from the core centre to the ring's inner edge
for sign in (-1, 1):
    side = Frame(sx=sign)
    side.device("ptap1", RING_X[0], CORE_Y - RING_Y - 1.0, w="1u", l=f"{2 * RING_Y + 2.0:g}u")
    side.vias("Via1", RING_X[0] + 0.08, CORE_Y + T_VSS[0], RING_X[1] - 0.08, CORE_Y + T_VSS[1])
    end = Frame(sy=sign, y=CORE_Y)
    end.device("ptap1", -RING_X[0] + 0.3, RING_Y, w=f"{2 * RING_X[0] - 0.6:g}u", l="1u")
    end.rect("Metal1", -RING_X[1] + 0.08, RING_Y + 0.14, RING_X[1] - 0.08, RING_Y + 0.86)
    end.rect("pSD", -RING_X[1], RING_Y - 0.03, RING_X[1], RING_Y + 1.03)


# TRIM ROW
# Both arrays share one row of rhigh units. Pair j is the two units j + 1/2 pitches either side
# of the middle, and every bit above 0 takes whole pairs, so p and n have one centroid at each of
# those bits. Bit 0 is one unit a side, p and n next to each other in the middle. Within a bit
# the pairs alternate between p and n in Thue-Morse order, which also matches their spread.

UNIT = 1.5
UNIT_LENGTH = 14.5
ARRAY_Y = 65.0
TRIM_TAPS = {"tapp": (ARRAY_Y - 2.2, ARRAY_Y - 1.8), "tapn": (ARRAY_Y - 1.4, ARRAY_Y - 1.0)}
TRIM_SHIELD = (ARRAY_Y - 3.2, ARRAY_Y - 2.8)  # grounded, between vsw and the tap tracks
BIT_Y = ARRAY_Y + UNIT_LENGTH + 1.0
SWITCH_Y = BIT_Y + 14.0  # the decode hangs below the gate lines, clear of the bit tracks
SWITCH_X = 14.5
LINE_Y = [SWITCH_Y + 5.9 + 0.8 * bit for bit in range(5)]  # clear of the bit-4 switch's strap


def bit_track(load_side, bit):
    """p's tracks climb from bit 0 and n's come back down to it, so that each track's
    neighbours are its own side's except at bit 4."""
    y = BIT_Y + 0.8 * (bit if load_side == "p" else 9 - bit)
    return (y, y + 0.4)


def thue_morse(count):
    return ["pn"[bin(index).count("1") % 2] for index in range(count)]


pairs = [(load_side, bit) for bit in range(1, 5) for load_side in thue_morse(2 ** bit)]
trim_units = [(-UNIT / 2, "p", 0), (UNIT / 2, "n", 0)]
for index, (load_side, bit) in enumerate(pairs):
    offset = UNIT * (index + 1.5)
    trim_units += [(-offset, load_side, bit), (offset, load_side, bit)]
EDGE = UNIT * (len(pairs) + 1.5)  # the dummies


# LOAD ROWS
# Two rows of units across the channel between the LO plates, the lower part next to the
# outputs and the upper part next to vdd.

LOAD_COLUMNS = [-7.5, -5.5, -3.5, -1.5, 1.5, 3.5, 5.5, 7.5]
LOAD_SIDES = "pnnpnppn"  # ABBABAAB, which the mirror maps onto its complement
DUMMY_X = 9.5
LOWER_LENGTH = 1.59
UPPER_LENGTH = 2.27
OUT_FAR = (40.0, 40.8)
OUT_NEAR = (41.2, 42.0)
LOWER_Y = OUT_NEAR[1] + 0.6
TAP_LOW = (LOWER_Y + LOWER_LENGTH + 0.8, LOWER_Y + LOWER_LENGTH + 1.6)
TAP_HIGH = (TAP_LOW[1] + 0.4, TAP_LOW[1] + 1.2)
UPPER_Y = TAP_HIGH[1] + 0.6
VDD_BAR = (UPPER_Y + UPPER_LENGTH + 0.13, UPPER_Y + UPPER_LENGTH + 1.43)
TAP_X = (10.9, 11.3)


# CORE SIDES
# Each side holds its output and LO verticals on Metal4 between grounded Metal4 guards, over a
# grounded Metal3 plate that every line leaving the core passes under.

SIDES = {-1: dict(out="out_p", rf="rf_p", lo="lo_p"), 1: dict(out="out_n", rf="rf_n", lo="lo_n")}

lower_out = CORE_Y - QUAD_Y - Q_NEAR[1]
upper_out = CORE_Y + QUAD_Y + Q_NEAR[0]
lower_lo = (CORE_Y - QUAD_Y - L_NEAR[1] - 0.1, CORE_Y - QUAD_Y - L_NEAR[0] + 0.1)
upper_lo = (CORE_Y + QUAD_Y + L_FAR[0] - 0.1, CORE_Y + QUAD_Y + L_FAR[1] + 0.1)
shield_y = (CORE_Y - CORE_EDGE - 0.4, LO_TAP[1] + 0.4)
strip_y = (GAP_Y - 0.4, GAP_Y + 0.4)
top_y = (LO_CAP_Y + CAP_SIDE + 1.6, LO_CAP_Y + CAP_SIDE + 2.4)

for sign, nets in SIDES.items():
    side = Frame(sx=sign)

    # vss band down to the plate
    side.vias("Via2", SHIELD_X[0], CORE_Y + T_VSS[0], SHIELD_X[0] + 0.84, CORE_Y + T_VSS[1])

    # grounded plate and guards
    holes = [(OUT_X[0], lower_out, OUT_X[1], lower_out + 1.0), (OUT_X[0], upper_out, OUT_X[1], upper_out + 1.0),
             (LO_X[0], lower_lo[0], LO_X[1], lower_lo[1]), (LO_X[0], upper_lo[0], LO_X[1], upper_lo[1])]
    side.plate("Metal3", [(SHIELD_X[0], shield_y[0], SHIELD_X[1], shield_y[1])], holes, 0.3)
    side.rect("Metal4", INNER_GUARD_X[0], shield_y[0], INNER_GUARD_X[1], OUT_FAR[0])
    side.vias("Via3", INNER_GUARD_X[0], shield_y[0], INNER_GUARD_X[1], shield_y[1])
    side.rect("Metal4", OUTER_GUARD_X[0], shield_y[0], OUTER_GUARD_X[1], strip_y[1])
    side.vias("Via3", OUTER_GUARD_X[0], shield_y[0], OUTER_GUARD_X[1], strip_y[1])
    side.vias("Via4", OUTER_GUARD_X[0], shield_y[0], OUTER_GUARD_X[1], strip_y[1])

    # output vertical from the lower switch row to the load
    side.rect("Metal4", OUT_X[0], lower_out, OUT_X[1], OUT_NEAR[1])
    side.label("Metal4", nets["out"], sum(OUT_X) / 2, CORE_Y)
    for y in (lower_out, upper_out):
        side.stack(OUT_X[0], y, OUT_X[1], y + 1.0, 3, 4, skip=(4,))
    side.vias("Via2", OUT_X[0], lower_out, OUT_X[1], lower_out + 1.0)
    side.vias("Via2", OUT_X[0], upper_out, OUT_X[1], upper_out + 1.0)

    # LO vertical joining both switch rows to the LO capacitor
    side.rect("Metal2", Q_OUTER, CORE_Y - QUAD_Y - L_NEAR[1], LO_X[0], CORE_Y - QUAD_Y - L_NEAR[0])
    side.stack(LO_X[0], lower_lo[0], LO_X[1], lower_lo[1], 2, 4, skip=(4,))
    side.rect("Metal2", Q_OUTER, CORE_Y + QUAD_Y + L_FAR[0], LO_X[0], CORE_Y + QUAD_Y + L_FAR[1])
    side.stack(LO_X[0], upper_lo[0], LO_X[1], upper_lo[1], 2, 4, skip=(4,))
    side.rect("Metal4", LO_X[0], lower_lo[0], LO_X[1], LO_TAP[0])
    side.rect("Metal4", LO_X[0], LO_TAP[0], GATE_X[0], LO_TAP[1])
    side.stack(GATE_X[0], LO_TAP[0], GATE_X[1], LO_TAP[1], 4, 5)

    # COUPLING CAPACITORS
    side.device("cmim", CAP_X, RF_CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    side.label("TopMetal1", nets["rf"], CAP_X + CAP_SIDE / 2, CORE_Y)
    side.device("cmim", CAP_X, LO_CAP_Y, w=f"{CAP_SIDE:g}u", l=f"{CAP_SIDE:g}u")
    side.label("TopMetal1", nets["lo"], CAP_X + CAP_SIDE / 2, LO_CAP_Y + CAP_SIDE / 2)

    # grounded wall on Metal5 and TopMetal1 along the inner edge of both plates, with strips
    # between the RF and LO plates and above the LO plate
    outer = PLATE_X + CAP_SIDE + 1.2
    side.plate("Metal5", [(WALL_X[0], RF_CAP_Y - 0.6, WALL_X[1], top_y[1]),
                          (WALL_X[1], strip_y[0], outer, strip_y[1]),
                          (WALL_X[1], top_y[0], outer, top_y[1])], [], 0)
    wall = (WALL_X[0] - 0.13, WALL_X[1] + 0.51)
    bands = [(GAP_Y - 0.82, GAP_Y + 0.82), (LO_CAP_Y + CAP_SIDE + 1.11, LO_CAP_Y + CAP_SIDE + 2.75)]
    side.plate("TopMetal1", [(wall[0], RF_CAP_Y - 0.9, wall[1], bands[1][1])] +
               [(wall[1], band[0], CAP_X + CAP_SIDE + 0.4, band[1]) for band in bands], [], 0)
    side.vias("TopVia1", WALL_X[0] + 0.1, RF_CAP_Y - 0.6, WALL_X[1] - 0.1, top_y[1], size=0.42, space=0.42, margin=0.19)
    for band in bands:
        side.vias("TopVia1", CAP_X - 0.4, band[0], CAP_X + CAP_SIDE + 0.4, band[1], size=0.42, space=0.42, margin=0.42)

    # gate bias resistor outside the RF plate, vg below and the plate above
    side.device("rppd", BIAS_X, RF_CAP_Y, w="0.5u", l=f"{BIAS_LENGTH:g}u", b=0)
    head = RF_CAP_Y + BIAS_LENGTH + 0.13
    side.rect("Metal1", BIAS_X - 1.15, head - 0.1, BIAS_X + 0.48, head + 0.4)
    side.stack(BIAS_X - 1.15, head - 0.1, BIAS_X - 0.65, head + 0.4, 1, 5, skip=(1, 5))
    side.rect("Metal1", BIAS_X + 0.02, VG_Y[0], BIAS_X + 0.48, RF_CAP_Y - 0.13)
    side.vias("Via1", BIAS_X + 0.02, VG_Y[0], BIAS_X + 0.48, VG_Y[1])

    # LO bias resistor outside the LO plate, the plate below and vsw above
    side.device("rppd", BIAS_X, LO_CAP_Y + 0.5, w="0.5u", l=f"{BIAS_LENGTH:g}u", b=0)
    head = LO_CAP_Y + 0.5 - 0.43
    side.rect("Metal1", BIAS_X - 1.15, head - 0.1, BIAS_X + 0.48, head + 0.4)
    side.stack(BIAS_X - 1.15, head - 0.1, BIAS_X - 0.65, head + 0.4, 1, 5, skip=(1, 5))
    head = LO_CAP_Y + 0.5 + BIAS_LENGTH + 0.13
    side.rect("Metal1", BIAS_X + 0.02, head - 0.1, BIAS_X + 0.48, head + 0.4)
    side.vias("Via1", BIAS_X + 0.02, head - 0.1, BIAS_X + 0.48, head + 0.4)
    side.rect("Metal2", BIAS_X + 0.02, head - 0.1, BIAS_X + 0.48, VSW_Y[0])

centre.rect("Metal2", -BIAS_X - 0.48, VG_Y[0], BIAS_X + 0.48, VG_Y[1])
centre.label("Metal2", "vg", 0.0, sum(VG_Y) / 2)
centre.rect("Metal2", -BIAS_X - 0.48, VSW_Y[0], BIAS_X + 0.48, VSW_Y[1])
centre.label("Metal2", "vsw", 0.0, sum(VSW_Y) / 2)
centre.label("Metal3", "vss", -sum(SHIELD_X) / 2, CORE_Y)


# LOADS
# Each part is four units a side in ABBABAAB order, p on the A columns. A column is p or n in
# both rows, so its two units meet on a short Metal1 link. The output and tap tracks swap halves
# in the middle, as the switch rows' do, and every Metal1 link stays off the bodies.

for x, load_side in zip(LOAD_COLUMNS, LOAD_SIDES):
    column = Frame()
    column.device("rppd", x - 0.5, LOWER_Y, w="1u", l=f"{LOWER_LENGTH:g}u", b=0)
    column.device("rppd", x - 0.5, UPPER_Y, w="1u", l=f"{UPPER_LENGTH:g}u", b=0)
    near = (load_side == "p") == (x < 0)
    out_band = OUT_NEAR if near else OUT_FAR
    tap_band = TAP_LOW if near else TAP_HIGH
    column.rect("Metal1", x - 0.25, out_band[0], x + 0.25, LOWER_Y - 0.13)
    column.vias("Via1", x - 0.25, out_band[0], x + 0.25, out_band[1])
    column.rect("Metal1", x - 0.25, LOWER_Y + LOWER_LENGTH + 0.13, x + 0.25, UPPER_Y - 0.13)
    column.vias("Via1", x - 0.25, tap_band[0], x + 0.25, tap_band[1])

crossing(Frame(), OUT_FAR, OUT_NEAR, "out_n", "out_p", "out_p")
crossing(Frame(), TAP_LOW, TAP_HIGH, "tapp", "tapn", "tapn")

centre.rect("Metal1", -DUMMY_X - 1.0, VDD_BAR[0], DUMMY_X + 1.0, VDD_BAR[1])
centre.stack(-DUMMY_X, VDD_BAR[0] + 0.05, DUMMY_X, VDD_BAR[1], 1, 3, skip=(1,))
centre.rect("Metal4", -VDD_X[1], VDD_BAR[0] + 0.05, VDD_X[1], VDD_BAR[1])
centre.vias("Via3", -DUMMY_X, VDD_BAR[0] + 0.05, DUMMY_X, VDD_BAR[1])
centre.label("Metal4", "vdd", 0.0, sum(VDD_BAR) / 2)

for sign in SIDES:
    side = Frame(sx=sign)
    for band, reach in ((OUT_NEAR, OUT_X[1]), (OUT_FAR, 7.75), (TAP_LOW, TAP_X[1]), (TAP_HIGH, 7.75)):
        side.rect("Metal2", Q_INNER, band[0], reach, band[1])
    side.stack(OUT_X[0], OUT_NEAR[0], OUT_X[1], OUT_NEAR[1], 2, 4, skip=(2, 4))

    # dummies at vdd, joined beside the rows
    side.device("rppd", DUMMY_X - 0.5, LOWER_Y, w="1u", l=f"{LOWER_LENGTH:g}u", b=0)
    side.device("rppd", DUMMY_X - 0.5, UPPER_Y, w="1u", l=f"{UPPER_LENGTH:g}u", b=0)
    side.rect("Metal1", DUMMY_X + 0.7, LOWER_Y - 0.43, DUMMY_X + 1.0, VDD_BAR[1])
    for y in (LOWER_Y - 0.43, LOWER_Y + LOWER_LENGTH + 0.13, UPPER_Y - 0.43):
        side.rect("Metal1", DUMMY_X - 0.48, y, DUMMY_X + 1.0, y + 0.3)

    # tap up to the trim arrays, tapp on the left and tapn on the right
    trim_tap = TRIM_TAPS["tapp" if sign < 0 else "tapn"]
    side.rect("Metal3", TAP_X[0], TAP_LOW[0], TAP_X[1], trim_tap[1])
    side.vias("Via2", TAP_X[0], TAP_LOW[0], TAP_X[1], TAP_LOW[1])
    side.vias("Via2", TAP_X[0], trim_tap[0], TAP_X[1], trim_tap[1])


# TRIM ARRAYS
# Each unit reaches its side's tap track below the row and its bit's track above it on Metal1.

row = Frame()
for x, load_side, bit in trim_units:
    row.device("rhigh", x - 0.25, ARRAY_Y, w="0.5u", l=f"{UNIT_LENGTH:g}u", b=0)
    tap = TRIM_TAPS["tapp" if load_side == "p" else "tapn"]
    row.rect("Metal1", x - 0.15, tap[0], x + 0.15, ARRAY_Y - 0.15)
    row.vias("Via1", x - 0.15, tap[0], x + 0.15, tap[1])
    line = bit_track(load_side, bit)
    row.rect("Metal1", x - 0.15, ARRAY_Y + UNIT_LENGTH + 0.15, x + 0.15, line[1])
    row.vias("Via1", x - 0.15, line[0], x + 0.15, line[1])
for band in list(TRIM_TAPS.values()) + [TRIM_SHIELD]:
    row.rect("Metal2", -EDGE - 0.3, band[0], EDGE + 0.3, band[1])

for sign in SIDES:
    side = Frame(sx=sign)
    load_side = "p" if sign < 0 else "n"

    # dummy shorted to its side's tap beside the row
    tap = TRIM_TAPS["tapp" if sign < 0 else "tapn"]
    side.device("rhigh", EDGE - 0.25, ARRAY_Y, w="0.5u", l=f"{UNIT_LENGTH:g}u", b=0)
    side.rect("Metal1", EDGE - 0.15, tap[0], EDGE + 0.15, ARRAY_Y - 0.15)
    side.vias("Via1", EDGE - 0.15, tap[0], EDGE + 0.15, tap[1])
    for y in (ARRAY_Y - 0.41, ARRAY_Y + UNIT_LENGTH + 0.15):
        side.rect("Metal1", EDGE - 0.23, y, EDGE + 1.0, y + 0.26)
    side.rect("Metal1", EDGE + 0.7, ARRAY_Y - 0.41, EDGE + 1.0, ARRAY_Y + UNIT_LENGTH + 0.41)

    for bit in range(5):
        # switch, its drain down to the bit track on Metal3
        width = 0.6 * 2 ** bit
        fingers = 2 if bit == 4 else 1
        extent = 0.3 + 0.51 * fingers
        x = SWITCH_X + 3.0 * bit
        stripes = ["vdd", "drain", "vdd"][: fingers + 1]
        lines = {"drive": (LINE_Y[bit], LINE_Y[bit] + 0.4)}
        mos(side, "pmos", x, SWITCH_Y, width, fingers, stripes, "drive", {"vdd": (SWITCH_Y + 0.05, SWITCH_Y + 0.55)}, lines)
        drain = x + finger_pitch(1)
        pad = (SWITCH_Y - 1.0, SWITCH_Y - 0.5)
        track = bit_track(load_side, bit)
        side.rect("Metal1", drain - 0.155, pad[0], drain + 0.155, SWITCH_Y + 0.1)
        side.stack(drain - 0.155, pad[0], drain + 0.155, pad[1], 1, 3, skip=(1, 3))
        side.rect("Metal3", drain - 0.155, track[0], drain + 0.155, pad[1])
        side.vias("Via2", drain - 0.155, track[0], drain + 0.155, track[1])
        side.rect("Metal2", 2.0 + 2.0 * bit - 0.3, LINE_Y[bit], x + 0.66 + 0.3 if fingers == 2 else x + 0.405 + 0.3, LINE_Y[bit] + 0.4)
        if bit:
            side.device("ntap1", x + extent + 0.6, SWITCH_Y - 0.2, w="1u", l="1u")
            side.vias("Via1", x + extent + 0.68, SWITCH_Y + 0.05, x + extent + 1.52, SWITCH_Y + 0.55)

        # bit track from its farthest unit to the switch
        reach = [sign * unit_x for unit_x, unit_side, unit_bit in trim_units if (unit_side, unit_bit) == (load_side, bit)]
        side.rect("Metal2", min(reach) - 0.15, track[0], max(reach + [drain]) + 0.155, track[1])

    last = SWITCH_X + 3.0 * 4 + 1.32 + 1.6
    side.rect("Metal2", VDD_X[0], SWITCH_Y + 0.05, last, SWITCH_Y + 0.55)
    side.rect("NWell", SWITCH_X - 0.6, SWITCH_Y - 0.6, last + 1.0, SWITCH_Y + 5.2)
    side.vias("Via2", VSS_X[0], TRIM_SHIELD[0], VSS_X[1], TRIM_SHIELD[1])

    # vdd from the loads up to the switch row, between two trim units
    side.rect("Metal4", VDD_X[0], VDD_BAR[0] + 0.05, VDD_X[1], SWITCH_Y + 0.55)
    side.stack(VDD_X[0], SWITCH_Y + 0.05, VDD_X[1], SWITCH_Y + 0.55, 2, 4, skip=(2, 4))


# TRIM DECODE
# Each NAND is one two-finger PMOS over one two-finger NMOS with the polys joined. The inputs
# cross on Metal2 between them, and the output climbs on Metal3 to its switch's gate line.
# The rails and inputs hang below the gate lines.

RAIL_VDD = (LINE_Y[0] - 2.0, LINE_Y[0] - 1.4)
P_Y = RAIL_VDD[0] - 0.9
INPUTS = {name: P_Y - 5.2 + 0.7 * index for index, name in enumerate(["t0", "t1", "t2", "t3", "t4", "t5", "t5b"])}
N_Y = INPUTS["t0"] - 1.0
RAIL_VSS = (N_Y - 1.2, N_Y - 0.6)


def poly_input(frame, centre, net):
    line = INPUTS[net] + 0.15
    frame.rect("GatPoly", centre - 0.065, N_Y + 0.1, centre + 0.065, P_Y - 0.1)
    frame.rect("GatPoly", centre - 0.15, line - 0.15, centre + 0.15, line + 0.15)
    frame.rect("Cont", centre - 0.08, line - 0.08, centre + 0.08, line + 0.08)
    frame.rect("Metal1", centre - 0.13, line - 0.18, centre + 0.13, line + 0.18)
    frame.vias("Via1", centre - 0.13, line - 0.18, centre + 0.13, line + 0.18, margin=0.03)


def stripe_stack(frame, centre, bottom, height):
    middle = bottom + height / 2
    frame.stack(centre - 0.155, middle - 0.245, centre + 0.155, middle + 0.245, 1, 3, skip=(3,))


# t5 inverter in the middle
decode = Frame()
x = -0.66
decode.device("pmos", x, P_Y, w="0.6u", l="0.13u", ng=1)
decode.device("nmos", x, N_Y, w="0.3u", l="0.13u", ng=1)
poly_input(decode, x + 0.405, "t5")
decode.rect("Metal1", x + 0.07, P_Y + 0.6, x + 0.23, RAIL_VDD[0])
decode.rect("Metal1", x + 0.07, RAIL_VSS[1], x + 0.23, N_Y)
stripe_stack(decode, x + 0.66, P_Y, 0.6)
stripe_stack(decode, x + 0.66, N_Y, 0.3)
decode.rect("Metal3", x + 0.505, N_Y + 0.15 - 0.245, x + 0.815, P_Y + 0.3 + 0.245)
decode.vias("Via2", x + 0.505, INPUTS["t5b"], x + 0.815, INPUTS["t5b"] + 0.3, margin=0.055)

# NANDs, the p side's mirrored onto the n side's
for sign in SIDES:
    nand = Frame(sx=sign)
    enable = "t5b" if sign < 0 else "t5"
    for bit in range(5):
        x = 2.0 * bit + 1.34
        nand.device("pmos", x, P_Y, w="0.6u", l="0.13u", ng=2)
        nand.device("nmos", x, N_Y, w="0.6u", l="0.13u", ng=2)
        poly_input(nand, x + 0.405, f"t{bit}")
        poly_input(nand, x + 0.915, enable)
        nand.rect("Metal1", x + 0.07, P_Y + 0.3, x + 0.23, RAIL_VDD[0])
        nand.rect("Metal1", x + 1.09, P_Y + 0.3, x + 1.25, RAIL_VDD[0])
        nand.rect("Metal1", x + 1.09, RAIL_VSS[1], x + 1.25, N_Y)
        stripe_stack(nand, x + 0.66, P_Y, 0.3)
        stripe_stack(nand, x + 0.15, N_Y, 0.3)
        nand.rect("Metal1", x + 0.505, N_Y - 0.05, x + 0.815, N_Y + 0.35)
        nand.rect("Metal3", x + 0.505, N_Y + 0.15 - 0.245, x + 0.815, LINE_Y[bit] + 0.4)
        nand.rect("Metal3", x - 0.005, N_Y + 0.15 - 0.245, x + 0.505, N_Y + 0.15 + 0.245)
        nand.vias("Via2", x + 0.505, LINE_Y[bit], x + 0.815, LINE_Y[bit] + 0.4, margin=0.06)

for net, y in INPUTS.items():
    decode.rect("Metal2", -12.0, y, 12.0, y + 0.3)
    if net != "t5b":
        decode.label("Metal2", net, -11.8, y + 0.15)
decode.rect("Metal1", -VDD_X[1], RAIL_VDD[0], VDD_X[1], RAIL_VDD[1])
decode.rect("Metal1", -12.2, RAIL_VSS[0], 12.2, RAIL_VSS[1])
decode.rect("NWell", -12.6, P_Y - 0.5, 12.6, RAIL_VDD[1] + 0.3)
# rail ties, vdd from the switch row and vss from the core
for sign in SIDES:
    tie = Frame(sx=sign)
    tie.device("ntap1", 11.2, P_Y - 0.1, w="1u", l="1u")
    tie.rect("Metal1", 11.28, P_Y + 0.87, 12.12, RAIL_VDD[0])
    tie.rect("Metal2", VDD_X[0], SWITCH_Y + 0.55, VDD_X[1], RAIL_VDD[1])
    tie.vias("Via1", VDD_X[0], RAIL_VDD[0], VDD_X[1], RAIL_VDD[1])
    tie.device("ptap1", 11.2, RAIL_VSS[0] - 0.2, w="1u", l="1u")
    tie.rect("Metal3", VSS_X[0], shield_y[1] - 0.5, VSS_X[1], RAIL_VSS[1])
    tie.stack(VSS_X[0], RAIL_VSS[0], VSS_X[1], RAIL_VSS[1], 1, 3, skip=(1, 3))


# OUTPUT
os.makedirs("build/layout", exist_ok=True)
top.write("build/layout/mixer.gds")
