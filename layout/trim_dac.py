import json

from layout.core import OUTPUT, PITCH, Canvas, drop, ptap, shapes

# UNIT MAP
# Five rows of sixteen units, top row first: a digit is a unit of that bit, R a unit of the
# reference diode and "." a dummy. Every slot has its twin turned 180 degrees about the
# array's centre, so each bit and the reference have their centroid there.
UNIT_MAP = [
    "45R45254R53545R5",
    "15R354R55R453R54",
    "5R352450.54253R5",
    "45R354R55R453R51",
    "5R54535R45254R54",
]

# UNIT ARRAY (um)
UNIT_W = 1.4
UNIT_L = 84.0
UNIT_HEIGHT = 84.68         # active of one upright unit, source at the bottom
UNIT_PITCH = 2.15
ARRAY_LEFT = 1.025          # active of the left dummy column
ARRAY_BOTTOM = 43.5         # active of the dummy row below the units
ROW_GAP = 1.2               # between two rows' actives, the substrate rail in it
GATE_START = 0.34           # gate poly from the active's bottom edge
SOURCE_TOP = 0.23           # source contacts from the active's bottom edge

# The height allows no full dummy row, so a row of short dummies lies above and below the
# units and gives the end rows the same neighbours at their ends as the inner rows.
DUMMY_ROW_L = 10.0

# SIDE TIES (um)
# A unit row is 84.68 um tall, so its middle lies 42 um from the rails between the rows; the
# kit wants every part of an N+ active within 20 um of a substrate tie (LU.b). A tie runs up
# each side of every unit row, and the two middle columns lie 19.0 um from them. Each is one
# contact wide and squeezed between two limits: the thick oxide reaches the cell's edge and
# encloses the tie by 0.27 um, and the tie's pSD stays 0.40 um from the dummy's gate.
SIDE_TIE_INSET = 0.27       # active from the cell's edge
SIDE_TIE_WIDTH = 0.325
SIDE_TIE_START = 2.5        # above the row's bottom, clear of the dummy's gate contact

# ROW TRACKS (Metal2, from the top of each row's active downwards)
# Every track runs the full width over every unit's drain end, so each unit carries the
# same Metal1 stub and sees the same metal above it.
ROW_NETS = ["ns5", "ns4", "ns3", "ns2", "ns1", "ns0", "ngate"]
TRACK_TOP = 0.75
TRACK_PITCH = 0.52

# STRIP ROWS (bottom edge of each active row, um)
INVERTER_N_Y = 1.3
INVERTER_P_Y = 2.5
SWITCH_Y = 5.2
CASCODE_Y = 11.3
CLAMP_Y = 21.9
RESISTOR_Y = 34.0

# Strip devices of each bit: fingers of the cascodes, switches and clamps. LVS adds up
# parallel fingers, so a finger height is free as long as the total width is the schematic's.
CASCODE_FINGER = 8.0
SWITCH_FINGER = 4.0
CLAMP_FINGER = 8.0
PAIR_GAP = 0.6
COLUMN_GAP = 0.8
COLUMN_LEFT = 1.0

# RESISTOR
# Ten straight rppd bars in series stand for xrc (w=0.5u l=360u). Each extra bar adds two
# heads of 70 Ohm, so the bars are 2.42 um shorter than 360 um in sum to keep 187 kOhm.
RESISTOR_BARS = 10
RESISTOR_BAR_LENGTH = 35.76
RESISTOR_BAR_PITCH = 0.7
RESISTOR_RIGHT = 37.9

# VERTICAL TRUNKS (Metal3, x in um)
# LDA and LDB run the whole height to the buffer above, with ngate and VSS between them.
# Side by side they coupled 34 fF across the buffer's mirror, and the buffer's phase margin
# at fast fell to 68 degrees, against 72 with them apart.
IREF_X = 32.0
LDA_X = 33.0
NGATE_X = 34.5
VSS_X = 36.0
LDB_X = 37.5
VDDL_X = 37.6
VDDA_X = 38.6

RECORD = "trim_dac.units.json"
GRID = 0.005


# PRIMITIVES

def snap(value):
    return round(value / GRID) * GRID


def rect(c, layer, x1, y1, x2, y2):
    """A box with its edges on the 5 nm drawing grid."""
    return c.box(layer, snap(x1), snap(y1), snap(x2), snap(y2))


def trunk(c, x, y1, y2, width=0.3):
    return rect(c, "Metal3", x - width / 2, y1, x + width / 2, y2)


def track(c, x1, x2, y, height=0.3):
    """Metal2 run, at least 0.6 um long so it meets the minimum area."""
    left, right = min(x1, x2) - 0.15, max(x1, x2) + 0.15
    if right - left < 0.6:
        middle = (left + right) / 2
        left, right = middle - 0.3, middle + 0.3
    return rect(c, "Metal2", left, y - height / 2, right, y + height / 2)


def via1(c, x, y):
    c.via("Metal1", "Metal2", snap(x), snap(y))


def via2(c, x, y):
    c.via("Metal2", "Metal3", snap(x), snap(y))


def poly_contact(c, x, y):
    rect(c, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Device:
    """An upright strip device: its sources (even strips) run down, its drains up."""

    def __init__(self, c, kind, w, l, ng, x, y):
        params = {"w": f"{w:g}u", "l": f"{l:g}u", "ng": str(ng)}
        self.instance = c.device(kind, params, x, y)
        active = shapes(c, self.instance, "Activ")
        self.left = min(box.left for box in active)
        self.right = max(box.right for box in active)
        self.bottom = y
        self.top = y + w / ng
        metal = shapes(c, self.instance, "Metal1")
        strips = [box for box in metal if box.width() < 0.2 and box.bottom < self.top - 0.01]
        self.strips = sorted({round(box.center().x, 3) for box in strips})
        self.gates = sorted(shapes(c, self.instance, "GatPoly"), key=lambda box: box.left)

    def sources(self):
        return self.strips[0::2]

    def drains(self):
        return self.strips[1::2]


def wire(c, device, source_y, drain_y, gate_y):
    """Sources to a track below, drains to a track above, gate contacts over the sources.

    The poly strap lies over the drains too, so it is contacted only above the sources,
    where no Metal1 climbs past it.
    """
    for x in device.sources():
        rect(c, "Metal1", x - 0.08, source_y - 0.105, x + 0.08, device.bottom + 0.1)
        via1(c, x, source_y)
    for x in device.drains():
        rect(c, "Metal1", x - 0.08, device.top - 0.1, x + 0.08, drain_y + 0.105)
        via1(c, x, drain_y)
    strap = device.top + 0.18
    left = min(device.gates[0].left, device.sources()[0] - 0.15)
    right = max(device.gates[-1].right, device.sources()[-1] + 0.15)
    rect(c, "GatPoly", left, strap, right, strap + 0.34)
    for x in device.sources():
        poly_contact(c, x, strap + 0.17)
        rect(c, "Metal1", x - 0.13, strap + 0.04, x + 0.13, max(strap + 0.4, gate_y + 0.105))
        via1(c, x, gate_y)
    return strap


# UNITS

def unit(c, left, bottom, length=UNIT_L):
    """One upright unit sink; returns the centre of its gate."""
    c.device("nmosHV", {"w": f"{UNIT_W:g}u", "l": f"{length:g}u", "ng": "1"},
             left + UNIT_W, bottom, rotation=90)
    return left + UNIT_W / 2, bottom + GATE_START + length / 2


def source_to_rail(c, x1, x2, bottom):
    rect(c, "Metal1", x1, bottom - 0.45, x2, bottom + SOURCE_TOP)


def dummy_gate(c, left, bottom, side):
    """Gate of a dummy contacted beside its active and tied to the rail below."""
    if side == "left":
        pad, contact = (left - 0.38, left), left - 0.225
    else:
        pad, contact = (left + UNIT_W, left + UNIT_W + 0.38), left + UNIT_W + 0.225
    y = bottom + 1.8
    rect(c, "GatPoly", pad[0], y - 0.3, pad[1], y + 0.3)
    poly_contact(c, contact, y)
    rect(c, "Metal1", contact - 0.11, bottom - 0.45, contact + 0.11, y + 0.13)
    source_to_rail(c, min(left, contact - 0.11), max(left + UNIT_W, contact + 0.11), bottom)


def draw_array(c, trunks):
    """The unit rows between two rows of short dummies; returns the placement record."""
    record = []
    counters = {}
    columns = len(UNIT_MAP[0]) + 2
    lefts = [ARRAY_LEFT + j * UNIT_PITCH for j in range(columns)]
    rows = [("." * (columns - 2), DUMMY_ROW_L)] + [(row, UNIT_L) for row in reversed(UNIT_MAP)] + \
        [("." * (columns - 2), DUMMY_ROW_L)]
    bottom = ARRAY_BOTTOM
    for row, length in rows:
        top = bottom + length + 2 * GATE_START
        tracks = {net: top - TRACK_TOP - i * TRACK_PITCH for i, net in enumerate(ROW_NETS)}
        lowest = tracks[ROW_NETS[-1]]
        slots = "." + row + "."

        # RAIL BELOW THE ROW
        rail = ptap(c, 0.75, bottom - 0.85, 39.25, bottom - 0.35)
        drop(c, "Metal1", "Metal3", VSS_X, rail.center().y)

        # UNITS
        for j, symbol in enumerate(slots):
            left = lefts[j]
            x, y = unit(c, left, bottom, length)
            if symbol == ".":
                side = "left" if j == 0 else "right"
                dummy_gate(c, left, bottom, side)
                rect(c, "Metal1", left, top - 0.23, left + UNIT_W, top + 0.45)
                record.append({"name": "dummy", "role": "dummy", "x": round(x, 3), "y": round(y, 3)})
                continue
            role, net, prefix = ("reference", "ngate", "xd") if symbol == "R" else \
                (f"bit {symbol}", f"ns{symbol}", f"xu{symbol}_")
            index = counters.get(prefix, 0)
            counters[prefix] = index + 1
            record.append({"name": f"{prefix}{index}", "role": role, "x": round(x, 3), "y": round(y, 3)})
            source_to_rail(c, left, left + UNIT_W, bottom)
            rect(c, "Metal1", x - 0.15, lowest - 0.105, x + 0.15, top - 0.07)
            via1(c, x, tracks[net])
        bottom = top + ROW_GAP
        if set(row) == {"."}:
            continue

        # SIDE TIES
        # Each joins the rail above the row on Metal1, beside the dummy's drain strap, and on
        # pSD, which would otherwise leave a notch narrower than 0.31 um between the two.
        for x1 in (SIDE_TIE_INSET, PITCH - SIDE_TIE_INSET - SIDE_TIE_WIDTH):
            x2 = x1 + SIDE_TIE_WIDTH
            ptap(c, x1, top - UNIT_HEIGHT + SIDE_TIE_START, x2, top)
            rect(c, "Metal1", x1, top, x2, top + 0.85)
            rail_end = 0.8 if x1 < PITCH / 2 else PITCH - 0.8
            rect(c, "Metal1", min(x1, rail_end), top + 0.35, max(x2, rail_end), top + 0.85)
            # The pSD reaches only 0.06 um over the rail's, to keep 0.40 um from the dummy's gate.
            psd_end = 0.78 if x1 < PITCH / 2 else PITCH - 0.78
            rect(c, "pSD", min(x1 - 0.03, psd_end), top, max(x2 + 0.03, psd_end), top + 0.88)

        # GATE SHEET
        # Neighbouring active units share one poly sheet, contacted in every gap and strapped
        # to the ngate track. A dummy keeps its own gate on VSS.
        row_bottom = top - UNIT_HEIGHT
        for j in range(columns - 1):
            if slots[j] == "." or slots[j + 1] == ".":
                continue
            gap_left, gap_right = lefts[j] + UNIT_W, lefts[j + 1]
            gap = (gap_left + gap_right) / 2
            rect(c, "GatPoly", gap_left, row_bottom + GATE_START, gap_right, top - GATE_START)
            contact_y = lowest - 0.6
            poly_contact(c, gap, contact_y)
            rect(c, "Metal1", gap - 0.15, contact_y - 0.13, gap + 0.15, lowest + 0.105)
            via1(c, gap, lowest)

        # TRACKS TO TRUNKS
        for net, y in tracks.items():
            rect(c, "Metal2", 0.5, y - 0.15, 39.5, y + 0.15)
            via2(c, trunks[net], y)

    # RAIL ABOVE THE TOP ROW
    rail = ptap(c, 0.75, top + 0.35, 39.25, top + 0.85)
    drop(c, "Metal1", "Metal3", VSS_X, rail.center().y)

    # THICK OXIDE
    # Edge to edge, to enclose the side ties; the next column's oxide joins it.
    rect(c, "ThickGateOx", 0.0, ARRAY_BOTTOM - 1.3, PITCH, top + 1.3)
    return record, top + 0.85


# STRIP

def bit_columns():
    """Left edge and cascode finger count of each bit's column, MSB first."""
    columns, x = [], COLUMN_LEFT
    for bit in range(5, -1, -1):
        fingers = max(1, round(2 ** bit / CASCODE_FINGER))
        width = fingers * 0.98 + 0.3
        columns.append((bit, x, fingers, width))
        x += 2 * width + PAIR_GAP + COLUMN_GAP
    return columns


def strip_device(c, kind, total, l, finger, centre, y, pitch):
    ng = max(1, round(total / finger))
    width = ng * pitch + 0.3
    return Device(c, kind, total, l, ng, centre - width / 2, y)


def draw_strip(c):
    """Inverters, switches, cascodes and clamps, one column a bit; returns the ns trunks."""
    ns_x = {}
    switch_tracks = (SWITCH_Y - 0.6, SWITCH_Y + SWITCH_FINGER + 0.35, SWITCH_Y + SWITCH_FINGER + 0.9)
    cascode_top = CASCODE_Y + CASCODE_FINGER
    cascode_tracks = (CASCODE_Y - 0.6, cascode_top + 0.35, cascode_top + 0.9, cascode_top + 1.45)
    clamp_top = CLAMP_Y + CLAMP_FINGER
    clamp_tracks = (CLAMP_Y - 0.6, clamp_top + 0.35, clamp_top + 0.9)
    inverter_in_y = INVERTER_N_Y + 0.6
    inverter_out_y = INVERTER_N_Y + 1.15
    ports = {}

    for bit, x0, fingers, width in bit_columns():
        weight = 2 ** bit
        a_centre = x0 + width / 2
        b_centre = x0 + width + PAIR_GAP + width / 2
        middle = x0 + width + PAIR_GAP / 2
        ns_x[f"ns{bit}"] = middle

        # CASCODES
        xca = Device(c, "nmosHV", weight, 0.6, fingers, x0, CASCODE_Y)
        xcb = Device(c, "nmosHV", weight, 0.6, fingers, x0 + width + PAIR_GAP, CASCODE_Y)
        for device, drain_y in ((xca, cascode_tracks[2]), (xcb, cascode_tracks[3])):
            wire(c, device, cascode_tracks[0], drain_y, cascode_tracks[1])
        for device, centre in ((xca, a_centre), (xcb, b_centre)):
            track(c, min(device.sources()[0], centre), max(device.sources()[-1], centre),
                  cascode_tracks[0])

        # SWITCHES
        xsa = strip_device(c, "nmos", 0.5 * weight, 0.13, SWITCH_FINGER, a_centre, SWITCH_Y, 0.51)
        xsb = strip_device(c, "nmos", 0.5 * weight, 0.13, SWITCH_FINGER, b_centre, SWITCH_Y, 0.51)
        for device in (xsa, xsb):
            wire(c, device, switch_tracks[0], switch_tracks[2], switch_tracks[1])
            track(c, device.sources()[0], device.sources()[-1], switch_tracks[1])
        track(c, xsa.sources()[0], xsb.sources()[-1], switch_tracks[0])
        track(c, min(xsa.drains()[0], a_centre), max(xsa.drains()[-1], a_centre), switch_tracks[2])
        track(c, min(xsb.drains()[0], b_centre), max(xsb.drains()[-1], b_centre), switch_tracks[2])
        via2(c, middle, switch_tracks[0])
        for x in (a_centre, b_centre):
            via2(c, x, switch_tracks[2])
            via2(c, x, cascode_tracks[0])
            trunk(c, x, switch_tracks[2] - 0.15, cascode_tracks[0] + 0.15)

        # CLAMPS
        xcl = strip_device(c, "pmosHV", 2 * weight, 0.5, CLAMP_FINGER, middle, CLAMP_Y, 0.88)
        wire(c, xcl, clamp_tracks[0], clamp_tracks[2], clamp_tracks[1])
        track(c, min(xcl.sources()[0], middle), max(xcl.sources()[-1], middle), clamp_tracks[0])
        via2(c, middle, clamp_tracks[0])

        # INVERTER
        b_x = xsa.sources()[0]
        nb_x = xsb.sources()[0]
        inverter = snap((b_x + nb_x) / 2 - 0.45)
        draw_inverter(c, inverter, b_x, nb_x, inverter_in_y, inverter_out_y)
        via2(c, b_x, switch_tracks[1])
        via2(c, nb_x, switch_tracks[1])
        ports[f"B{bit}"] = trunk(c, b_x, 0.0, switch_tracks[1] + 0.15)
        trunk(c, nb_x, inverter_out_y - 0.15, switch_tracks[1] + 0.15)
        trunk(c, middle, switch_tracks[0] - 0.15, ARRAY_BOTTOM)

    # SHARED TRACKS
    # IREF on the cascode gates, LDA and LDB on their drains, ngate on the clamp gates and
    # VSS on the clamp drains, each run out to its trunk.
    rect(c, "Metal2", COLUMN_LEFT - 0.15, cascode_tracks[1] - 0.15, IREF_X + 0.15, cascode_tracks[1] + 0.15)
    rect(c, "Metal2", COLUMN_LEFT - 0.15, cascode_tracks[2] - 0.15, LDA_X + 0.15, cascode_tracks[2] + 0.15)
    rect(c, "Metal2", COLUMN_LEFT - 0.15, cascode_tracks[3] - 0.15, LDB_X + 0.15, cascode_tracks[3] + 0.15)
    rect(c, "Metal2", COLUMN_LEFT - 0.15, clamp_tracks[1] - 0.15, NGATE_X + 0.15, clamp_tracks[1] + 0.15)
    rect(c, "Metal2", COLUMN_LEFT - 0.15, clamp_tracks[2] - 0.15, VSS_X + 0.15, clamp_tracks[2] + 0.15)
    via2(c, IREF_X, cascode_tracks[1])
    via2(c, LDA_X, cascode_tracks[2])
    via2(c, LDB_X, cascode_tracks[3])
    via2(c, NGATE_X, clamp_tracks[1])
    via2(c, VSS_X, clamp_tracks[2])

    # CLAMP WELL
    # The clamps' well is their body, ngate. Its tie sits 0.62 um inside the well.
    tie_y = clamp_tracks[2] + 0.55
    c.device("ntap1", {"w": f"{NGATE_X + 0.5 - 1.6:.2f}u", "l": "1u"}, 1.6, tie_y)
    rect(c, "Metal1", 1.6, tie_y + 0.05, NGATE_X + 0.5, tie_y + 0.95)
    drop(c, "Metal1", "Metal3", NGATE_X, tie_y + 0.5)
    rect(c, "NWell", 0.98, CLAMP_Y - 0.62, NGATE_X + 1.12, tie_y + 1.62)

    # INVERTER RAILS
    ptap(c, 0.6, INVERTER_N_Y - 0.8, 39.4, INVERTER_N_Y - 0.3)
    drop(c, "Metal1", "Metal3", VSS_X, INVERTER_N_Y - 0.55)
    vddl_y = INVERTER_P_Y + 0.65
    c.device("ntap1", {"w": f"{VDDL_X + 0.6 - 1.2:.2f}u", "l": "1u"}, 1.2, vddl_y)
    rect(c, "Metal1", 1.2, vddl_y + 0.05, VDDL_X + 0.6, vddl_y + 0.95)
    rect(c, "NWell", 0.96, INVERTER_P_Y - 0.31, VDDL_X + 0.84, vddl_y + 1.24)
    drop(c, "Metal1", "Metal3", VDDL_X, vddl_y + 0.5)
    ports["VDDL"] = rect(c, "Metal3", VDDL_X - 0.3, vddl_y + 0.2, VDDL_X + 0.3, vddl_y + 0.8)

    # THICK OXIDE
    # The lv inverters and switches stay out of it, and so do the resistor bars.
    rect(c, "ThickGateOx", 0.45, CASCODE_Y - 1.0, 39.55, tie_y + 1.9)
    return ns_x, ports


def draw_inverter(c, x, b_x, nb_x, in_y, out_y):
    """xni under xpi on one poly gate; B comes in from the left, nb leaves to the right."""
    c.device("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}, x, INVERTER_N_Y)
    c.device("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}, x + 0.03, INVERTER_P_Y)
    rect(c, "GatPoly", x + 0.37, INVERTER_N_Y + 0.3, x + 0.5, INVERTER_P_Y)
    rect(c, "GatPoly", x + 0.1, in_y - 0.15, x + 0.5, in_y + 0.15)
    poly_contact(c, x + 0.25, in_y)
    rect(c, "Metal1", x - 0.05, in_y - 0.13, x + 0.395, in_y + 0.13)
    via1(c, x + 0.25, in_y)
    track(c, b_x, x + 0.25, in_y)
    via2(c, b_x, in_y)

    # OUTPUT AND SUPPLIES
    rect(c, "Metal1", x + 0.61, INVERTER_N_Y + 0.02, x + 0.80, INVERTER_P_Y + 0.3)
    via1(c, x + 0.705, out_y)
    track(c, x + 0.705, nb_x, out_y)
    via2(c, nb_x, out_y)
    rect(c, "Metal1", x + 0.07, INVERTER_N_Y - 0.35, x + 0.23, INVERTER_N_Y + 0.28)
    rect(c, "Metal1", x + 0.10, INVERTER_P_Y, x + 0.26, INVERTER_P_Y + 0.75)


def draw_resistor(c):
    """xrc as bars from IREF (lowest bar, right end) to ngate (highest bar, right end).

    Returns the height of the IREF end.
    """
    bars = []
    for i in range(RESISTOR_BARS):
        y = RESISTOR_Y + i * RESISTOR_BAR_PITCH
        params = {"w": "0.5u", "l": f"{RESISTOR_BAR_LENGTH:g}u", "b": "0"}
        bar = c.device("rppd", params, RESISTOR_RIGHT, y, rotation=90)
        bars.append(sorted(shapes(c, bar, "Metal1"), key=lambda box: box.left))
    for i in range(RESISTOR_BARS - 1):
        side = 0 if i % 2 == 0 else 1
        lower, upper = bars[i][side], bars[i + 1][side]
        rect(c, "Metal1", lower.left, lower.bottom, lower.right, upper.top)
    iref_end = bars[0][1].center()
    ngate_end = bars[-1][1].center()
    for end, x in ((iref_end, IREF_X), (ngate_end, NGATE_X)):
        via1(c, end.x, end.y)
        track(c, x, end.x, end.y)
        via2(c, x, end.y)
    return iref_end.y


def draw(layout):
    c = Canvas(layout, "trim_dac")
    ns_x, ports = draw_strip(c)
    iref_y = draw_resistor(c)
    trunks = dict(ns_x, ngate=NGATE_X)
    record, top = draw_array(c, trunks)
    height = top + 1.0

    # TRUNKS
    trunk(c, IREF_X, 0.0, iref_y + 0.15)
    trunk(c, NGATE_X, CLAMP_Y + CLAMP_FINGER, top - 0.5)
    trunk(c, VSS_X, 0.0, top)
    for net in ("ns0", "ns1", "ns2", "ns3", "ns4", "ns5"):
        trunk(c, ns_x[net], ARRAY_BOTTOM - 0.2, top - 0.5)
    lda = trunk(c, LDA_X, CASCODE_Y + CASCODE_FINGER, height)
    ldb = trunk(c, LDB_X, CASCODE_Y + CASCODE_FINGER, height)

    # PORTS
    # Each port has a Metal3 landing of 0.6 um square at least for a Via3 from the column's
    # trunks. VDDA reaches no device of this cell and is only a labelled landing.
    for bit in range(6):
        x = ports[f"B{bit}"].center().x
        rect(c, "Metal3", x - 0.3, 0.0, x + 0.3, 0.8)
        c.port(f"B{bit}", "Metal3", x - 0.3, 0.0, x + 0.3, 0.8)
    rect(c, "Metal3", IREF_X - 0.3, 0.0, IREF_X + 0.3, 0.8)
    c.port("IREF", "Metal3", IREF_X - 0.3, 0.0, IREF_X + 0.3, 0.8)
    rect(c, "Metal3", VSS_X - 0.3, 0.0, VSS_X + 0.3, 0.8)
    c.port("VSS", "Metal3", VSS_X - 0.3, 0.0, VSS_X + 0.3, 0.8)
    vddl = ports["VDDL"]
    c.port("VDDL", "Metal3", vddl.left, vddl.bottom, vddl.right, vddl.top)
    rect(c, "Metal3", VDDA_X - 0.3, 0.0, VDDA_X + 0.3, 0.8)
    c.port("VDDA", "Metal3", VDDA_X - 0.3, 0.0, VDDA_X + 0.3, 0.8)
    for name, line in (("LDA", lda), ("LDB", ldb)):
        x = line.center().x
        rect(c, "Metal3", x - 0.3, height - 0.8, x + 0.3, height)
        c.port(name, "Metal3", x - 0.3, height - 0.8, x + 0.3, height)

    # PLACEMENT RECORD
    OUTPUT.mkdir(parents=True, exist_ok=True)
    (OUTPUT / RECORD).write_text(json.dumps({"cell": "trim_dac", "units": record}, indent=1) + "\n")
    print(f"trim_dac: {c.bbox().width():.2f} x {c.bbox().height():.2f} um")
    return c.cell
