# Phenda sampler layout

import os

import pya

OUTPUT = globals().get("output", "build/gds/phenda_sampler.gds")

# Layers
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0), "metal3": (30, 0),
    "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0), "metal5": (67, 0),
    "topvia1": (125, 0), "topmetal1": (126, 0), "topvia2": (133, 0), "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# cut, cut size, pad on the metal below, pad on the metal above
CUTS = [("via1", 0.19, 0.4, 0.4), ("via2", 0.19, 0.4, 0.4), ("via3", 0.19, 0.4, 0.4),
        ("via4", 0.19, 0.4, 0.62), ("topvia1", 0.42, 0.62, 1.64), ("topvia2", 0.9, 1.9, 2.0)]

# Hold capacitor array
UNIT = 7.0
COLUMNS = [-17.0, -8.0, 1.0, 10.0]
ROWS = [4.5, -11.5]
PATTERN = ["PNNP", "NPPN"]
STUB_OFFSET = 2.0
TRUNK_Y = 2.05
TRUNK_WIDTH = 2.0
STUB_WIDTH = 1.9
PLATE_EDGE = 0.6

# Hold node exit and dummy, left half
EXIT_X = -20.5
DUMMY_X = -22.0
DUMMY = 2.12

# Switch, rotated so that its strips run along x
SWITCH_RIGHT = -26.0
SWITCH_LEFT = SWITCH_RIGHT - 3.75
SWITCH_BOTTOM = -1.17
GATE_BAR_X = SWITCH_LEFT - 0.35
OUT_STRAP_X = SWITCH_RIGHT - 0.3
BUF_STRAP_X = SWITCH_LEFT + 0.3
BOOST_BRANCH_Y = -2.5

# Rows of the gate drive
NMOS_BOTTOM = -11.2
PMOS_TOP = 7.0
# Order the tracks by how each net moves when track rises. boostp sits beside nets that rise
# with it (topp, midp, botp) and gatepp beside nets that fall with it (track_b, releasep),
# because a neighbour moving the other way loads the boost and holds back the top-plate switch.
TRACKS = {
    "low": {"bufp": -14.9, "botp": -14.3, "boostp": -13.7, "midp": -13.1, "releasep": -12.5, "gatepp": -11.9},
    "gates": {"track": -4.0, "vdd": -3.4, "track_b": -2.8, "gatepp": -2.2, "releasep": -1.6, "midp": -1.0, "boostp": 0.0},
    "high": {"topp": 8.0, "boostp": 8.6, "midp": 9.2, "releasep": 9.8, "gatepp": 10.4},
}
# Cross boostp at the far end, beside the cascode and the top-plate switch, to keep its tracks short
LINKS = {"boostp": -50.2, "vdd": -34.9, "track_b": -34.3, "gatepp": -33.7, "releasep": -33.1, "midp": -32.5, "track": -31.9}
# name, width, fingers, left edge, nets of the columns from left to right, gate
NMOS = [
    ("MIN", 4, 1, -36.0, ["bufp", "botp"], "boostp"),
    ("MFOLLOW", 1, 1, -38.0, ["botp", "gatepp"], "boostp"),
    ("MKICK", 1, 1, -40.0, ["botp", "gatepp"], "track"),
    ("MBOT", 3, 1, -42.0, ["vss", "botp"], "releasep"),
    ("MRELN", 1, 1, -44.0, ["vss", "releasep"], "midp"),
    ("MDOWN", 6, 1, -46.0, ["vss", "midp"], "track_b"),
    ("MCAS", 24, 4, -49.2, ["midp", "boostp", "midp", "boostp", "midp"], "vdd"),
]
PMOS = [
    ("MOFF", 1, 1, -37.0, ["vdd", "gatepp"], "track"),
    ("MMID", 2, 1, -39.0, ["vdd", "midp"], "track_b"),
    ("MRELP", 2, 1, -41.0, ["vdd", "releasep"], "midp"),
    ("MCH", 3, 1, -47.0, ["vdd", "topp"], "boostp"),
    ("MTOP", 6, 1, -49.0, ["topp", "boostp"], "gatepp"),
]
# Run the topp well 1 um past its tie, so the buried layer that the rule deck derives
# from a wide well covers the tie's own instead of leaving a sliver beside it (NBL.a).
VDD_WELL = (-42.81, 4.69, -35.88, 7.31)
TOP_WELL = (-51.74, 0.69, -45.88, 7.31)
VDD_TIE = -42.5
TOP_TIE = -50.5
TIE_BOTTOM = 6.0

# Bootstrap capacitor, its top edge 0.6 um below the top-plate strap (MIM.e)
BOOT = 14.0
BOOT_LEFT = -68.5
BOOT_BOTTOM = -7.6
TOP_TAP = (-52.0, TRACKS["high"]["topp"])
BOTTOM_TAP = (-54.5, TRACKS["low"]["botp"])

# Rails and clock lines
VSS_RAIL = (-18.0, -17.0)
VDD_RAIL = (11.5, 12.5)
RAIL_END = 69.5
CLOCK_LINES = {"track_b": -16.3, "track": -15.7}
SUBSTRATE_TIES = [-66.0, -56.0, -46.0, -36.0, -26.0, -16.0, -7.0]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("phenda_sampler")


def rect(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*LAYERS[layer])).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, bottom, upper):
    for index in range(METALS.index(bottom), METALS.index(upper)):
        cut, size, below, above = CUTS[index]
        square(cut, x, y, size)
        square(METALS[index], x, y, below)
        square(METALS[index + 1], x, y, above)


def label(layer, x, y, text):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def place(name, params, x, y, rotation=pya.DTrans.R0, mirror=False):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(pya.DVector(x, y)) * rotation
    if mirror:
        trans = pya.DTrans.M90 * trans
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))


def contact(x, y):
    square("cont", x, y, 0.16)
    rect("poly", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    square("metal1", x, y, 0.26)


# Hold capacitors: top plates on TopMetal1, stubs to the trunks on TopMetal2
for row, pattern in zip(ROWS, PATTERN):
    for left, side in zip(COLUMNS, pattern):
        place("cmim", {"w": f"{UNIT}u", "l": f"{UNIT}u"}, left, row)
        upper = row > 0
        centre = left + UNIT / 2 + (-STUB_OFFSET if upper else STUB_OFFSET)
        trunk = TRUNK_Y if side == "P" else -TRUNK_Y
        edge = row + 0.35 if upper else row + UNIT - 0.35
        rect("topmetal1", centre - STUB_WIDTH / 2, edge + (0.5 if upper else -0.5),
             centre + STUB_WIDTH / 2, trunk + (-1 if upper else 1) * TRUNK_WIDTH / 2)
        square("topvia2", centre, trunk, 0.9)
rect("metal5", COLUMNS[0] - PLATE_EDGE, ROWS[1] - PLATE_EDGE, COLUMNS[-1] + UNIT + PLATE_EDGE, ROWS[0] + UNIT + PLATE_EDGE)

# Array ground to the vss rail
rect("metal5", -0.5, VSS_RAIL[0], 0.5, ROWS[1])
stack(0.0, sum(VSS_RAIL) / 2, "metal1", "metal5")


def exit_and_dummy(sign, out):
    """Hold node exit and the dummy of one half; the right half is the left turned by 180 degrees."""
    # hold node trunk, from its exit across the array to the far dummy
    rect("topmetal2", sign * (EXIT_X - 1.0), sign * TRUNK_Y - TRUNK_WIDTH / 2,
         -sign * (DUMMY_X - DUMMY / 2), sign * TRUNK_Y + TRUNK_WIDTH / 2)
    stack(sign * EXIT_X, sign * TRUNK_Y, "metal2", "topmetal2")
    rect("metal2", sign * OUT_STRAP_X, sign * TRUNK_Y - 0.2, sign * EXIT_X, sign * TRUNK_Y + 0.2)
    label("metal2", sign * (EXIT_X - 2.0), sign * TRUNK_Y, out)

    # dummy from the own boosted gate to the opposite hold node, under the opposite trunk
    place("cmim", {"w": f"{DUMMY}u", "l": f"{DUMMY}u"}, sign * DUMMY_X - DUMMY / 2, -sign * TRUNK_Y - DUMMY / 2)
    square("topmetal1", sign * DUMMY_X, -sign * TRUNK_Y, DUMMY)
    square("topvia2", sign * DUMMY_X, -sign * TRUNK_Y, 0.9)
    stack(sign * DUMMY_X, sign * BOOST_BRANCH_Y, "metal3", "metal5")
    rect("metal3", sign * GATE_BAR_X, sign * BOOST_BRANCH_Y - 0.2, sign * DUMMY_X, sign * BOOST_BRANCH_Y + 0.2)


exit_and_dummy(1, "outp")
exit_and_dummy(-1, "outn")


def half(sign, suffix):
    """One switch with its gate drive and bootstrap capacitor, left half as typed, right half mirrored."""
    mirror = sign < 0
    points = {}

    def track(channel, net, x):
        points.setdefault((channel, net), []).append(x)

    # switch, outp strips toward the array and bufp strips outward
    place("nmos", {"w": "15u", "l": "0.13u", "ng": "4"}, SWITCH_RIGHT, SWITCH_BOTTOM, pya.DTrans.R90, mirror)
    strips = [SWITCH_BOTTOM + 0.15 + 0.51 * index for index in range(5)]
    for index, y in enumerate(strips):
        x = OUT_STRAP_X if index % 2 else BUF_STRAP_X
        square("via1", sign * x, y, 0.19)
        rect("metal1", sign * (x - 0.2), y - 0.11, sign * (x + 0.2), y + 0.11)
        square("metal2", sign * x, y, 0.4)
    for index in range(4):
        y = SWITCH_BOTTOM + 0.405 + 0.51 * index
        rect("poly", sign * (SWITCH_LEFT - 0.15), y - 0.065, sign * (SWITCH_LEFT - 0.5), y + 0.065)
        square("cont", sign * GATE_BAR_X, y, 0.16)
    rect("poly", sign * (SWITCH_LEFT - 0.15), strips[0], sign * (SWITCH_LEFT - 0.5), strips[-1])
    branch = BOOST_BRANCH_Y if sign > 0 else -BOOST_BRANCH_Y
    rect("metal1", sign * (GATE_BAR_X - 0.13), min(branch, strips[0]) - 0.2, sign * (GATE_BAR_X + 0.13),
         max(branch, strips[-1]) + 0.2)
    stack(sign * GATE_BAR_X, branch, "metal1", "metal3")
    square("via1", sign * GATE_BAR_X, TRACKS["gates"]["boostp"], 0.19)
    track("gates", "boostp", GATE_BAR_X)
    out_end = TRUNK_Y if sign > 0 else -TRUNK_Y
    rect("metal2", sign * (OUT_STRAP_X - 0.2), min(strips[0], out_end) - 0.2, sign * (OUT_STRAP_X + 0.2),
         max(strips[-1], out_end) + 0.2)
    rect("metal2", sign * (BUF_STRAP_X - 0.2), TRACKS["low"]["bufp"], sign * (BUF_STRAP_X + 0.2), strips[-1] + 0.2)
    track("low", "bufp", BUF_STRAP_X)
    label("metal2", sign * BUF_STRAP_X, strips[2], "buf" + suffix)

    # gate drive transistors
    for kind, devices in (("nmos", NMOS), ("pmos", PMOS)):
        for _, width, fingers, left, columns, gate in devices:
            finger = width / fingers
            bottom = NMOS_BOTTOM if kind == "nmos" else PMOS_TOP - finger
            place(kind, {"w": f"{width}u", "l": "0.13u", "ng": str(fingers)}, left, bottom, mirror=mirror)
            edge, toward = (bottom, -1) if kind == "nmos" else (bottom + finger, 1)
            channel = "low" if kind == "nmos" else "high"
            for index, net in enumerate(columns):
                x = left + 0.15 + 0.51 * index
                if net in ("vss", "vdd"):
                    end = sum(VSS_RAIL if net == "vss" else VDD_RAIL) / 2
                    rect("metal1", sign * (x - 0.08), edge, sign * (x + 0.08), end)
                    continue
                end = TRACKS[channel][net]
                rect("metal1", sign * (x - 0.08), edge, sign * (x + 0.08), end)
                square("via1", sign * x, end, 0.19)
                rect("metal1", sign * (x - 0.13), end - 0.2, sign * (x + 0.13), end + 0.2)
                track(channel, net, x)

            # gate contact on the far side from the columns
            x = left + 0.405
            gate_edge = bottom + finger if kind == "nmos" else bottom
            y = gate_edge - toward * 0.36
            rect("poly", sign * (x - 0.065), gate_edge - toward * 0.1, sign * (x + 0.065 + 0.51 * (fingers - 1)),
                 y - toward * 0.15)
            contact(sign * x, y)
            end = TRACKS["gates"][gate]
            rect("metal1", sign * (x - 0.1), y, sign * (x + 0.1), end)
            square("via1", sign * x, end, 0.19)
            rect("metal1", sign * (x - 0.13), end - 0.2, sign * (x + 0.13), end + 0.2)
            track("gates", gate, x)

    # wells and their ties
    for (x1, y1, x2, y2), tie, net in ((VDD_WELL, VDD_TIE, "vdd"), (TOP_WELL, TOP_TIE, "topp")):
        rect("nwell", sign * x1, y1, sign * x2, y2)
        place("ntap1", {"w": "1u", "l": "1u"}, tie, TIE_BOTTOM, mirror=mirror)
        x = tie + 0.5
        end = sum(VDD_RAIL) / 2 if net == "vdd" else TRACKS["high"][net]
        rect("metal1", sign * (x - 0.2), TIE_BOTTOM + 0.5, sign * (x + 0.2), end)
        if net != "vdd":
            square("via1", sign * x, end, 0.19)
            rect("metal1", sign * (x - 0.2), end - 0.2, sign * (x + 0.2), end + 0.2)
            track("high", net, x)

    # bootstrap capacitor
    place("cmim", {"w": f"{BOOT}u", "l": f"{BOOT}u"}, BOOT_LEFT, BOOT_BOTTOM, mirror=mirror)
    right = BOOT_LEFT + BOOT
    rect("topmetal1", sign * (right - 2.0), BOOT_BOTTOM + BOOT - 2.0, sign * (right - 0.07), TOP_TAP[1] + 0.95)
    rect("topmetal1", sign * (right - 2.0), TOP_TAP[1] - 0.95, sign * (TOP_TAP[0] + 0.95), TOP_TAP[1] + 0.95)
    stack(sign * TOP_TAP[0], TOP_TAP[1], "metal2", "topmetal1")
    track("high", "topp", TOP_TAP[0])
    rect("metal5", sign * (BOTTOM_TAP[0] - 0.5), BOOT_BOTTOM, sign * (BOTTOM_TAP[0] + 0.5), BOTTOM_TAP[1] - 0.5)
    stack(sign * BOTTOM_TAP[0], BOTTOM_TAP[1], "metal2", "metal5")
    track("low", "botp", BOTTOM_TAP[0])

    # links between the channels and to the rails and clock lines
    for net, x in LINKS.items():
        ends = [TRACKS[channel][net] for channel in TRACKS if net in TRACKS[channel]]
        if net == "vdd":
            ends.append(sum(VDD_RAIL) / 2)
        if net in CLOCK_LINES:
            ends.append(CLOCK_LINES[net])
        for y in ends:
            stack(sign * x, y, "metal2", "metal3")
        rect("metal3", sign * (x - 0.1), min(ends), sign * (x + 0.1), max(ends))
        for channel in TRACKS:
            if net in TRACKS[channel]:
                track(channel, net, x)

    # tracks, each from its first to its last connection
    for (channel, net), xs in points.items():
        y = TRACKS[channel][net]
        rect("metal2", sign * (min(xs) - 0.2), y - 0.15, sign * (max(xs) + 0.2), y + 0.15)


half(1, "p")
half(-1, "n")

# Rails, substrate ties and clock lines
for y1, y2 in (VSS_RAIL, VDD_RAIL):
    rect("metal1", -RAIL_END, y1, RAIL_END, y2)
    rect("metal2", -RAIL_END, y1, RAIL_END, y2)
    for x in range(-68, 69, 4):
        # leave the centre to the array ground stack
        if x == 0:
            continue
        for offset in (-0.25, 0.25):
            square("via1", x, (y1 + y2) / 2 + offset, 0.19)
for x in SUBSTRATE_TIES:
    for mirror in (False, True):
        place("ptap1", {"w": "6u", "l": "0.78u"}, x, VSS_RAIL[0] + 0.11, mirror=mirror)
for net, y in CLOCK_LINES.items():
    rect("metal2", -LINKS[net] - 0.2, y - 0.15, LINKS[net] + 0.2, y + 0.15)
    label("metal2", 0.0, y, net)
label("metal1", 0.0, sum(VDD_RAIL) / 2, "vdd")
label("metal1", 0.0, sum(VSS_RAIL) / 2, "vss")

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
