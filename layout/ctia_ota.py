import klayout.db as db

from layout.core import Canvas, PITCH

WIRE = 0.30       # Metal2 to Metal4 wires
HALF = WIRE / 2
CUT = 0.19        # every via layer
VIA_LAYERS = {1: "Via1", 2: "Via2", 3: "Via3"}

# The long rppd are drawn as straight bars in series (the PCell's own segments), since the
# LVS merges series resistors but compares their total length. Every extra bar adds two
# contact heads (2 x 35 ohm um / w), so the bars are shortened until length and resistance
# miss the schematic by the same share, at most 0.75 % each way.
def bars(w, l, count):
    return {"w": f"{w}u", "l": f"{l}u", "b": "0", "NumberOfSegments": count,
            "SegmentConnection": "Serial", "SegmentSpacing": f"{w + 0.18:.2f}u"}


RESISTORS = {
    "XRS": bars(1, 17.25, 4),      # 69.00 um, 18.0 kohm against 17.9
    "XRN": bars(1, 17.17, 20),     # 343.4 um, 89.6 kohm against 89.0
    "XRC": bars(0.5, 19.245, 16),  # 307.9 um, 158.6 kohm against 157.6
    "XRP": bars(1, 16.15, 4),      # 64.60 um, 16.9 kohm against 16.8
}


# DEVICES
class Mos:
    """A kit MOS placed by the lower-left corner of its active, with a poly strap on one side."""

    def __init__(self, canvas, kind, w, l, ng, x, y, source, drain, gate, side):
        canvas.device(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)}, x, y)
        pitch = l + 0.38
        self.height = w / ng
        self.right = x + ng * pitch + 0.3
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.nets = [source if i % 2 == 0 else drain for i in range(ng + 1)]
        self.fingers = [x + 0.34 + l / 2 + i * pitch for i in range(ng)]
        self.gate, self.side, self.x, self.y = gate, side, x, y
        edge = y + self.height if side == "top" else y
        sign = 1 if side == "top" else -1
        self.gate_y = edge + sign * 0.32

        poly = (self.fingers[0] - l / 2, edge + sign * 0.10, self.fingers[-1] + l / 2, edge + sign * 0.52)
        canvas.box("GatPoly", *poly)
        for finger in self.fingers:
            canvas.box("Cont", finger - 0.08, self.gate_y - 0.08, finger + 0.08, self.gate_y + 0.08)

    def strip_edge(self):
        """Where a strip must reach to meet the gate's Metal1."""
        return self.gate_y + 0.13 if self.side == "top" else self.gate_y - 0.13


class Gate:
    """One Metal1 run over the contacts of one or more straps of the same net."""

    def __init__(self, devices, joined=()):
        self.y = devices[0].gate_y
        self.left = min(device.fingers[0] for device in devices) - 0.13
        self.right = max(device.fingers[-1] for device in devices) + 0.13
        self.joined = joined   # (device, strip index) tied to the gate, as in a diode or a dummy
        for device, index in joined:
            self.reach(device.strips[index])

    def reach(self, x, margin=0.08):
        self.left, self.right = min(self.left, x - margin), max(self.right, x + margin)

    def draw(self, canvas):
        canvas.box("Metal1", self.left, self.y - 0.13, self.right, self.y + 0.13)
        for device, index in self.joined:
            x = device.strips[index]
            edge = device.y + device.height if device.side == "top" else device.y
            canvas.box("Metal1", x - 0.08, edge, x + 0.08, device.strip_edge())


# PRIMITIVES
def via(canvas, level, x, y):
    """The cut alone: the metals above and below are wires or pads drawn by the caller."""
    h = CUT / 2
    canvas.box(VIA_LAYERS[level], x - h, y - h, x + h, y + h)


def landing(canvas, x, y):
    """Metal1 to Metal3 on a wire that already holds the via's Metal1."""
    via(canvas, 1, x, y)
    canvas.box("Metal2", x - 0.26, y - 0.145, x + 0.26, y + 0.145)   # 0.15 um2 for M2.d
    via(canvas, 2, x, y)


def implant(canvas, devices):
    """One pSD over a PMOS row, so that the gaps between devices leave no pSD slivers."""
    height = min(device.height for device in devices)
    y = devices[0].y
    canvas.box("pSD", devices[0].x - 0.18, y - 0.4, devices[-1].right + 0.18, y + height + 0.4)


def ntap(canvas, x1, x2, y):
    """N+ strip in a well, 0.36 um tall, with its Metal1."""
    canvas.box("Activ", x1, y, x2, y + 0.36)
    canvas.box("Metal1", x1, y, x2, y + 0.36)
    count = int((x2 - x1 - 0.36) / 0.36) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.18
    for n in range(count):
        cx = start + n * 0.36
        canvas.box("Cont", cx - 0.08, y + 0.1, cx + 0.08, y + 0.26)


def ptap(canvas, x, y1, y2):
    """Upright P+ substrate strip, 0.36 um wide, with its Metal1."""
    canvas.box("Activ", x, y1, x + 0.36, y2)
    canvas.box("pSD", x - 0.1, y1 - 0.1, x + 0.46, y2 + 0.1)
    canvas.box("Metal1", x, y1, x + 0.36, y2)
    count = int((y2 - y1 - 0.36) / 0.36) + 1
    start = (y1 + y2) / 2 - (count - 1) * 0.18
    for n in range(count):
        cy = start + n * 0.36
        canvas.box("Cont", x + 0.1, cy - 0.08, x + 0.26, cy + 0.08)


# CELL
class Ota:
    def __init__(self, layout):
        self.canvas = Canvas(layout, "ctia_ota")
        self.tracks = {}    # (row, net) -> [y, xs]
        self.gates = {}
        self.rows = {}

    def track(self, row, net, y):
        self.tracks[row, net] = [y, []]

    def tie_strips(self):
        """A Via1 on every source and drain strip whose net has a track in its row."""
        for row, devices in self.rows.items():
            for device in devices:
                for x, net in zip(device.strips, device.nets):
                    if (row, net) in self.tracks:
                        y, xs = self.tracks[row, net]
                        self.canvas.box("Metal1", x - 0.145, y - 0.145, x + 0.145, y + 0.145)
                        via(self.canvas, 1, x, y)
                        xs.append(x)

    def column(self, net, x, stops, port=None):
        """A Metal3 upright at x, with a via down or up at each stop: a row's track, a gate,
        a Metal1 pad ("pad", y), a Metal2 wire ("m2", y) or a Metal4 wire ("m4", y)."""
        ys = []
        for stop in stops:
            kind, what = stop
            if kind == "track":
                y, xs = self.tracks[what, net]
                xs.append(x)
                via(self.canvas, 2, x, y)
            elif kind == "gate":
                gate = self.gates[what]
                gate.reach(x, 0.15)
                y = gate.y
                landing(self.canvas, x, y)
            elif kind == "pad":
                y = what
                landing(self.canvas, x, y)
            elif kind == "m2":
                y = what
                via(self.canvas, 2, x, y)
            elif kind == "m4":
                y = what
                via(self.canvas, 3, x, y)
            ys.append(y)
        self.canvas.box("Metal3", x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF)
        if port:
            self.canvas.port(port, "Metal3", x - HALF, min(ys) - HALF, x + HALF, max(ys) + HALF)

    def draw_tracks(self):
        for (row, net), (y, xs) in self.tracks.items():
            if xs:
                self.canvas.box("Metal2", min(xs) - HALF, y - HALF, max(xs) + HALF, y + HALF)


def draw(layout):
    ota = Ota(layout)
    canvas = ota.canvas
    pmos, nmos = "pmosHV", "nmosHV"

    # RESISTOR BANK
    # XRS1, XRS2, XRN and XRP turned over, so that their contacts face up. Neighbouring
    # resistors sit 0.4 um apart, where their salicide blocks just meet, and one pSD and one
    # EXTBlock cover them all to leave no slivers between them.
    bank_top = 18.2
    bank = {}
    for name, x in (("XRS1", 0.6), ("XRS2", 5.54), ("XRN", 10.48), ("XRP", 34.30)):
        canvas.device("rppd", RESISTORS[name[:3]], x, bank_top, mirror=True)
        bank[name] = x
    bottom = bank_top - 17.86
    canvas.box("pSD", 0.42, bottom, 39.02, bank_top + 0.61)
    canvas.cell.shapes(layout.layer(111, 0)).insert(db.DBox(0.4, bottom, 39.04, bank_top + 0.61))

    def stripe(name, n, w=1.0):
        return bank[name] + n * (w + 0.18) + w / 2

    pad_y = bank_top + 0.28
    vss_y = bank_top + 0.89

    # VSS line and the ground ends of the bars
    for x in (stripe("XRS1", 0), stripe("XRS2", 3), stripe("XRN", 0)):
        canvas.box("Metal1", x - 0.15, pad_y, x + 0.15, vss_y + 0.145)
        via(canvas, 1, x, vss_y)

    # CASCODE BIAS RESISTOR
    # XRC stands beside the pair, contacts down, its ground end stepping down to the VSS line.
    xrc_x, xrc_y = 24.9, 20.05
    canvas.device("rppd", RESISTORS["XRC"], xrc_x, xrc_y)
    xrc_ground = xrc_x + 15 * 0.68 + 0.25
    canvas.box("Metal1", xrc_ground - 0.15, vss_y - 0.145, xrc_ground + 0.15, xrc_y - 0.32)
    via(canvas, 1, xrc_ground, vss_y)
    canvas.box("Metal2", 1.1 - HALF, vss_y - HALF, 36.5 + HALF, vss_y + HALF)

    # INPUT PAIR
    # Two rows in their own well on TAIL: XMPLA XMPRA over XMPRB XMPLB, a one-finger
    # dummy at each row end, and the well tap between the rows. The taps are drawn here
    # rather than taken from ntap1, whose nBuLay would have to keep 2.2 um from the VDDA well.
    well_bottom = vss_y + HALF + 0.3
    lower = well_bottom + 0.62
    tap_y = lower + 10 + 0.43
    upper = tap_y + 0.36 + 0.43
    well_top = upper + 10 + 0.62
    halves = {"PB": (("XMPRB", "FR", "DET"), ("XMPLB", "FL", "VREF")),
              "PT": (("XMPLA", "FL", "VREF"), ("XMPRA", "FR", "DET"))}
    for row, y, side in (("PB", lower, "bottom"), ("PT", upper, "top")):
        # the dummies have gate, source and drain on TAIL, so the LVS drops them
        devices = [Mos(canvas, pmos, 10, 0.5, 1, 1.52, y, "TAIL", "TAIL", "TAIL", side)]
        for (name, drain, gate), x in zip(halves[row], (3.10, 12.60)):
            devices.append(Mos(canvas, pmos, 100, 0.5, 10, x, y, "TAIL", drain, gate, side))
            ota.gates[name] = Gate([devices[-1]])
        devices.append(Mos(canvas, pmos, 10, 0.5, 1, 22.10, y, "TAIL", "TAIL", "TAIL", side))
        for dummy in (devices[0], devices[-1]):
            ota.gates[f"{row} {dummy.x}"] = Gate([dummy], [(dummy, 0), (dummy, 1)])
        ota.rows[row] = devices
        implant(canvas, devices)
        sign = 1 if row == "PT" else -1
        ota.track(row, "TAIL", y + 5)
        ota.track(row, "FL", y + 5 + sign * 0.52)
        ota.track(row, "FR", y + 5 - sign * 0.52)

        # sources down or up to the tap
        for device in ota.rows[row]:
            for x, net in zip(device.strips, device.nets):
                if net == "TAIL":
                    if row == "PT":
                        canvas.box("Metal1", x - 0.08, tap_y, x + 0.08, upper)
                    else:
                        canvas.box("Metal1", x - 0.08, lower + 10, x + 0.08, tap_y + 0.36)
    ntap(canvas, 1.52, 23.28, tap_y)
    canvas.box("NWell", 0.9, well_bottom, 23.9, well_top)
    canvas.box("ThickGateOx", 0.43, well_bottom, 23.9, well_top)

    # NMOS ROW
    # Tops aligned, straps on top. Substrate ties at both ends.
    top = well_top + 0.62 + 7.5
    small = top - 6
    xn3 = Mos(canvas, nmos, 12, 0.6, 2, 2.07, small, "FL", "GL", "VBNC", "top")
    xn1 = Mos(canvas, nmos, 30, 2, 4, 4.83, top - 7.5, "SL", "FL", "VBN", "top")
    xn2 = Mos(canvas, nmos, 30, 2, 4, 15.15, top - 7.5, "SR", "FR", "VBN", "top")
    xn4 = Mos(canvas, nmos, 12, 0.6, 2, 25.47, small, "FR", "OUT", "VBNC", "top")
    xnr = Mos(canvas, nmos, 6, 2, 1, 28.23, small, "SN", "VBN", "VBN", "top")
    xncr = Mos(canvas, nmos, 12, 0.6, 2, 31.41, small, "SC", "VBNC", "VBNC", "top")
    ota.rows["N"] = [xn3, xn1, xn2, xn4, xnr, xncr]
    ota.gates.update({"XN3": Gate([xn3]), "XN12": Gate([xn1, xn2]), "XN4": Gate([xn4]),
                      "XNR": Gate([xnr], [(xnr, 1)]), "XNCR": Gate([xncr], [(xncr, 1)])})
    for n, net in enumerate(("FL", "FR", "SL", "SR", "GL", "OUT", "SN", "SC")):
        ota.track("N", net, small + 0.6 + n * 0.6)
    ptap(canvas, 0.92, small, top)
    ptap(canvas, 36.32, small, top)
    tie_y = small + 0.3

    # PMOS ROWS
    # A: mirror cascodes and tail cascodes, gates on IB below. B: reference and tail sources.
    # C: mirror sources and the bias replicas. One well on VDDA, tapped between A and B.
    # XMT and XMTC (m=4) are four devices each, which the LVS merges.
    nwell = top + 0.62
    row_a = nwell + 0.62
    well_tap = row_a + 10 + 0.43
    row_b = well_tap + 0.36 + 0.43
    row_c = row_b + 10 + 0.9
    nwell_top = row_c + 7.5 + 0.62

    xm7 = Mos(canvas, pmos, 30, 0.5, 4, 3.52, row_a, "PL", "GL", "IB", "bottom")
    tails = [Mos(canvas, pmos, 60, 0.5, 6, x, row_a, "TC", "TAIL", "IB", "bottom") for x in (7.94, 14.12, 20.30, 26.48)]
    xm8 = Mos(canvas, pmos, 30, 0.5, 4, 32.66, row_a, "PR", "OUT", "IB", "bottom")
    ota.rows["A"] = [xm7, *tails, xm8]
    implant(canvas, ota.rows["A"])
    implant(canvas, tails)
    ota.gates["A"] = Gate(ota.rows["A"])
    for n, net in enumerate(("TC", "TAIL", "PL", "GL", "PR", "OUT")):
        ota.track("A", net, row_a + 1.0 + n * 0.7)

    xmr = Mos(canvas, pmos, 60, 0.5, 6, 1.76, row_b, "VDDA", "RA", "VBP", "top")
    xmrc = Mos(canvas, pmos, 60, 0.5, 6, 7.94, row_b, "RA", "VBP", "IB", "top")
    sources = [Mos(canvas, pmos, 60, 0.5, 6, x, row_b, "VDDA", "TC", "VBP", "top") for x in (14.12, 20.30, 26.48, 32.66)]
    ota.rows["B"] = [xmr, xmrc, *sources]
    implant(canvas, ota.rows["B"])
    ota.gates.update({"XMR": Gate([xmr]), "XMRC": Gate([xmrc]), "XMT": Gate(sources)})
    for n, net in enumerate(("VDDA", "TC", "RA", "VBP")):
        ota.track("B", net, row_b + 1.5 + n * 0.7)
    for device in ota.rows["B"]:
        for x, net in zip(device.strips, device.nets):
            if net == "VDDA":
                canvas.box("Metal1", x - 0.08, well_tap, x + 0.08, row_b)

    xm5 = Mos(canvas, pmos, 30, 0.5, 4, 3.52, row_c, "VDDA", "PL", "GL", "top")
    xmb1 = Mos(canvas, pmos, 30, 0.5, 4, 7.90, row_c, "VDDA", "B1", "VBP", "top")
    xmb1c = Mos(canvas, pmos, 30, 0.5, 4, 12.20, row_c, "B1", "VBN", "IB", "top")
    xmb2c = Mos(canvas, pmos, 30, 0.5, 4, 16.50, row_c, "B2", "VBNC", "IB", "top")
    xmb2 = Mos(canvas, pmos, 30, 0.5, 4, 20.80, row_c, "VDDA", "B2", "VBP", "top")
    xm6 = Mos(canvas, pmos, 30, 0.5, 4, 32.66, row_c, "VDDA", "PR", "GL", "top")
    ota.rows["C"] = [xm5, xmb1, xmb1c, xmb2c, xmb2, xm6]
    implant(canvas, ota.rows["C"])
    canvas.box("pSD", xmr.x - 0.18, row_b + 10, sources[-1].right + 0.18, row_c)
    ota.gates.update({"XM5": Gate([xm5]), "XMB1": Gate([xmb1]), "XMB1C": Gate([xmb1c, xmb2c]),
                      "XMB2": Gate([xmb2]), "XM6": Gate([xm6])})
    for n, net in enumerate(("VDDA", "PL", "B1", "B2", "PR", "VBN", "VBNC", "GL", "VBP")):
        ota.track("C", net, row_c + 0.5 + n * 0.6)

    ntap(canvas, 1.52, 38.48, well_tap)
    canvas.box("NWell", 0.9, nwell, 39.1, nwell_top)
    canvas.box("ThickGateOx", 0.43, well_top, 39.57, nwell_top + 0.47)

    # WIRING
    ota.tie_strips()
    vref_y, det_y = tap_y - 0.12, tap_y + 0.48
    column = ota.column

    column("VSS", 1.1, [("m2", vss_y), ("pad", tie_y)], port="VSS")
    column("SL", stripe("XRS1", 3), [("pad", pad_y), ("track", "N")])
    column("SR", stripe("XRS2", 0), [("pad", pad_y), ("track", "N")])
    column("FL", 6.8, [("track", "PB"), ("track", "PT"), ("track", "N")])
    column("VREF", 7.6, [("m4", vref_y), ("gate", "XMPLA")])
    column("DET", 8.2, [("gate", "XMPRB"), ("m4", det_y)])
    column("TAIL", 10.0, [("track", "PB"), ("track", "PT"), ("track", "A")])
    column("TAIL", 14.8, [("track", "PB"), ("track", "PT"), ("track", "A")])
    column("DET", 16.6, [("m4", det_y), ("gate", "XMPRA")])
    column("VREF", 17.2, [("gate", "XMPLB"), ("m4", vref_y)])
    column("FR", 18.0, [("track", "PB"), ("track", "PT"), ("track", "N")])
    column("SC", xrc_x + 0.25, [("pad", xrc_y - 0.28), ("track", "N")])
    column("SN", stripe("XRN", 19), [("pad", pad_y), ("track", "N")])
    column("IB", stripe("XRP", 0), [("pad", pad_y), ("gate", "A")])
    column("VSS", 36.5, [("m2", vss_y), ("pad", tie_y)])
    column("VBP", stripe("XRP", 3), [("pad", pad_y), ("gate", "XMT")])

    column("VBNC", 2.6, [("gate", "XN3"), ("track", "C")])
    column("GL", 3.8, [("track", "N"), ("track", "A"), ("track", "C"), ("gate", "XM5")])
    column("PL", 5.0, [("track", "A"), ("track", "C")])
    column("VBP", 6.5, [("gate", "XMR"), ("track", "C")])
    column("VBP", 9.5, [("track", "B"), ("track", "C"), ("gate", "XMB1")])
    column("IB", 12.8, [("gate", "A"), ("gate", "XMRC"), ("gate", "XMB1C")], port="IB")
    column("VBN", 16.0, [("gate", "XN12"), ("track", "C")])
    column("TC", 18.6, [("track", "A"), ("track", "B")])
    column("VBP", 22.0, [("gate", "XMT"), ("track", "C"), ("gate", "XMB2")])
    column("VDDA", 24.0, [("track", "B"), ("track", "C")], port="VDDA")
    column("VBNC", 25.9, [("gate", "XN4"), ("track", "C")])
    column("OUT", 27.1, [("track", "N"), ("track", "A")], port="OUT")
    column("VBN", 29.0, [("gate", "XNR"), ("track", "C")])
    column("TC", 30.0, [("track", "A"), ("track", "B")])
    column("VDDA", 31.0, [("track", "B"), ("track", "C")])
    column("VBNC", 32.0, [("gate", "XNCR"), ("track", "C")])
    column("PR", 34.0, [("track", "A"), ("track", "C")])
    column("GL", 35.5, [("track", "C"), ("gate", "XM6")])

    # the pair's gates cross over on Metal4 at the tap
    canvas.box("Metal4", 7.6 - HALF, vref_y - HALF, 17.2 + HALF, vref_y + HALF)
    canvas.box("Metal4", 8.2 - HALF, det_y - HALF, 16.6 + HALF, det_y + HALF)
    canvas.port("VREF", "Metal4", 7.6 - HALF, vref_y - HALF, 17.2 + HALF, vref_y + HALF)
    canvas.port("DET", "Metal4", 8.2 - HALF, det_y - HALF, 16.6 + HALF, det_y + HALF)

    ota.draw_tracks()
    for gate in ota.gates.values():
        gate.draw(canvas)
    assert canvas.bbox().right <= PITCH
    return canvas.cell
