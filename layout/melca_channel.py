import sys

import klayout.db as db

from layout.core import LAYERS, METALS, OUTPUT, PITCH, ROOT, Canvas, new_layout, write

# COLUMN STACK
# Leaf cells from the bottom edge up, each at x = 0, with a gap above it for the rails and
# the horizontal jogs. Flipped cells are mirrored about their own horizontal centre line,
# so their upper ports face the cell below.
STACK = [
    # instance, cell, flipped, gap above (um)
    ("XBIAS", "bias", False, 6.0),
    ("XDAC", "trim_dac", False, 5.0),
    ("XCGM", "cgm_bias", False, 5.5),
    ("XBUF", "col_buffer", False, 6.0),
    ("XSH", "sample_hold", True, 7.0),
    ("XSMP", "phase_driver", True, 5.5),
    ("XOTA", "ctia_ota", False, 5.0),
    ("XNET", "ctia_network", False, 5.0),
    ("XRST", "phase_driver", True, 3.5),
]
BOTTOM = 0.0

# TRACKS
# Heights of the rails and jogs in the gap above each instance, from the gap's bottom (um).
# Metal5 carries every horizontal wire, so two of them never share a height where their
# spans overlap.
TRACKS = {
    "XBIAS": {"VSS": 0.9, "VDDA": 2.1, "VDDL": 3.3, "IB_DAC": 4.4, "IB_CTIA": 5.2},
    "XDAC": {"LDA": 1.0, "LDB": 2.0, "VSS": 3.4, "RST": 4.4},
    "XCGM": {"VBN": 0.8, "VCN": 1.6, "VDDA": 2.7, "VSS": 3.9, "SMP": 4.8},
    "XBUF": {"VDDA": 1.1, "OUT": 2.3, "HOLD": 3.3, "SMP": 4.3, "RST": 5.3},
    "XSH": {"SMPB": 1.0, "SMP": 1.8, "CTIA_OUT": 2.6, "VSS": 3.7, "VDDA": 4.9, "VDDL": 6.1},
    "XSMP": {"SMP_IN": 1.0, "VSS": 2.2, "VREF": 3.4, "RST": 4.5},
    "XOTA": {"VDDA": 1.0, "CTIA_OUT": 2.1, "RSTH": 2.9, "VSS": 4.0},
    "XNET": {"RSTH": 1.0, "RSTHB": 2.0, "VDDA": 3.1, "VDDL": 4.3},
    "XRST": {"VSS": 1.2, "RST_IN": 2.4},
}

# VERTICAL TRACKS (x, um)
# Metal4 carries every vertical wire. Supplies run as straps between the rails of two gaps,
# each at an x that is free over the cells between them.
VSS_X = 23.0
VDDA_LOW_X = 14.0       # bias gap to cgm gap, over the DAC
VDDA_BUFFER_X = 35.5    # over the buffer
VDDA_BUFFER_TAP_X = 15.5  # on the buffer's VDDA bar, between its own Metal4 wires
VDDA_HOLD_X = 18.0      # over the S&H
VDDA_OTA_X = 24.0       # over the SMP driver and the OTA, onto the OTA's VDDA port
VDDA_TOP_X = 15.0       # over the network, onto the RST driver's VDDA port
VDDL_LOW_X = 38.6       # from the DAC's gap up to the SMP driver, right of LDB
VDDL_TOP_X = 4.85       # from the SMP driver's VDDL port up to the RST driver's
VREF_X = 8.0            # onto the OTA's VREF bar
# RST and SMP climb away from the nodes they could kick: OUT, the buffer's inputs and loads,
# and HOLD. Parallel to OUT over the DAC, RST once coupled 15 fF onto it, a 9 mV kick on
# every edge, SMP beside HOLD's way down to the buffer coupled 3.3 fF onto the held sample, and
# RST over the DAC's LDA trunk 6 fF onto LDA.
RST_X = 8.5             # from the bottom edge over the DAC's units, far from its LDA and LDB
RST_MIDDLE_X = 20.0     # over the buffer, right of its input pair
RST_HIGH_X = 31.5       # over the S&H's grounded plate up to the gap under the OTA
RST_LEFT_X = 3.65       # up the left side to the RST driver, far from DET and its IN riser
SMP_X = 7.0             # from the bottom edge up to the gap under the buffer
SMP_MIDDLE_X = 21.0     # over the buffer's tail, with the VSS strap between it and OUT
SMP_HIGH_X = 29.5       # over the S&H's grounded plate up to the gap over the SMP driver
IB_CTIA_X = 26.0
CTIA_OUT_X = 25.0
RSTH_X = 33.0           # down the network's right side, clear of DET's path on the left
INP_X = 6.0             # on the buffer's INP bar, clear of INN above it
DET_TM1_X = 20.0        # DET on TopMetal1 from the OTA's DET bar up to Cint's top plate,
                        # 4 um from the CTIA_OUT trunk so they add little to Cint
DET_ENTRY_Y = 3.0       # where DET turns right into the top plate, above its lower edge
DET_STACK_X = 16.0
DET_PIN_X = 31.0        # DET on TopMetal2 from Cint's top plate to the top edge
SHIELD_WIDTH = 4.8      # VSS on TopMetal1 under DET's TopMetal2
TM1_SPACE = 1.64

# WIDTHS (um)
TRUNK = 0.4         # Metal4 risers and trunks
JOG = 0.4           # Metal5 jogs in the gaps
RAIL = 0.8          # Metal5 supply rails
STRAP = 0.6         # Metal4 supply straps
TM1_WIDTH = 1.64
TM2_WIDTH = 2.0
PIN_HEIGHT = 1.0

PIN, LABEL = 2, 25


class Column(Canvas):
    """The column cell: leaf cells placed by STACK, and the wires between them drawn as boxes."""

    def __init__(self, layout: db.Layout):
        super().__init__(layout, "melca_channel")
        self.masters = {}
        self.ports_of = {}
        self.placed = {}
        self.gaps = {}
        y = BOTTOM
        for instance, name, flipped, gap in STACK:
            master = self.master(name)
            box = master.dbbox()
            if flipped:
                trans = db.DCplxTrans(1.0, 0, True, 0, y + box.top)
            else:
                trans = db.DCplxTrans(1.0, 0, False, 0, y - box.bottom)
            self.cell.insert(db.DCellInstArray(master.cell_index(), trans))
            self.placed[instance] = (master, trans)
            y += box.height()
            self.gaps[instance] = (y, y + gap)
            y += gap
        self.top = y

    def master(self, name: str) -> db.Cell:
        """A copy of a built leaf cell without its port labels, which only its own level needs."""
        if name in self.masters:
            return self.masters[name]
        path = OUTPUT / f"{name}.gds"
        if not path.is_file():
            raise SystemExit(f"layout: no {path.relative_to(ROOT)}; run make layout first")
        source = db.Layout()
        source.read(str(path))
        self.ports_of[name] = port_labels(source.top_cell())
        cell = self.layout.create_cell(name)
        cell.copy_tree(source.top_cell())
        for metal in METALS:
            number, _ = LAYERS[metal]
            for datatype in (PIN, LABEL):
                index = self.layout.find_layer(number, datatype)
                if index is not None:
                    for child in [cell, *[self.layout.cell(i) for i in cell.called_cells()]]:
                        child.shapes(index).clear()
        self.masters[name] = cell
        return cell

    # GEOMETRY
    def port(self, instance: str, name: str) -> tuple:
        """(metal, x, y) of a leaf cell's port label in column coordinates."""
        master, trans = self.placed[instance]
        metal, point = self.ports_of[master.name][name]
        point = trans * point
        return metal, point.x, point.y

    def gap(self, instance: str, share: float) -> float:
        """A height in the gap above an instance, share 0 at its bottom and 1 at its top."""
        low, high = self.gaps[instance]
        return low + share * (high - low)

    # WIRES
    def riser(self, x: float, y1: float, y2: float, width: float = TRUNK, layer: str = "Metal4"):
        return self.box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)

    def jog(self, y: float, x1: float, x2: float, width: float = JOG, layer: str = "Metal5"):
        return self.box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)

    def rail(self, y: float, layer: str = "Metal5", width: float = RAIL):
        return self.box(layer, 0.0, y - width / 2, PITCH, y + width / 2)

    def stack(self, bottom: str, top: str, x: float, y: float):
        """Kit via stack with pads on the metals between, so each meets its minimum area."""
        self.via(bottom, top, x, y)
        for name in METALS[METALS.index(bottom) + 1:METALS.index(top)]:
            self.box(name, x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def track(self, instance: str, name: str) -> float:
        low, _ = self.gaps[instance]
        return low + TRACKS[instance][name]

    def tap(self, instance: str, name: str, at: tuple = None) -> tuple:
        """A via stack from a port up to Metal4, at the port's label or at a point on it."""
        metal, x, y = self.port(instance, name)
        if at is not None:
            x, y = at
        if metal == "Metal3":
            self.via("Metal3", "Metal4", x, y)
        elif metal != "Metal4":
            self.stack(metal, "Metal4", x, y)
        self.box("Metal4", x - TRUNK / 2, y - TRUNK / 2, x + TRUNK / 2, y + TRUNK / 2)
        return x, y

    def bottom_pin(self, name: str, x: float, y: float):
        """Metal4 from a point straight down to the bottom edge, labelled there as a pin."""
        top = max(y + TRUNK / 2, BOTTOM + PIN_HEIGHT)
        self.box("Metal4", x - TRUNK / 2, BOTTOM, x + TRUNK / 2, top)
        self.label(name, "Metal4", db.DBox(x - TRUNK / 2, BOTTOM, x + TRUNK / 2, BOTTOM + PIN_HEIGHT))

    def drop_to(self, x: float, y_from: float, y_to: float, width: float = TRUNK):
        """Metal4 from y_from to a Metal5 track at y_to, with the via at the track."""
        self.riser(x, y_from, y_to, width)
        self.via("Metal4", "Metal5", x, y_to)

    def to_rail(self, instance: str, name: str, gap: str, net: str, at: tuple = None):
        x, y = self.tap(instance, name, at)
        self.drop_to(x, y, self.track(gap, net))

    def strap(self, net: str, x: float, low_gap: str, high_gap: str):
        low, high = self.track(low_gap, net), self.track(high_gap, net)
        self.riser(x, low, high, STRAP)
        for y in (low, high):
            self.via("Metal4", "Metal5", x, y)

    def path(self, *points: tuple):
        """Metal4 vertically and Metal5 horizontally through the points, a via at each corner."""
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 == x2:
                self.riser(x1, y1, y2)
            elif y1 == y2:
                self.jog(y1, x1, x2)
            else:
                raise ValueError(f"no straight wire from ({x1}, {y1}) to ({x2}, {y2})")
        for x, y in points[1:-1]:
            self.via("Metal4", "Metal5", x, y)

    def link(self, start: tuple, track: float, end: tuple):
        """Metal4 up or down from start to a Metal5 jog at height track, then Metal4 to end."""
        self.path(start, (start[0], track), (end[0], track), end)

    def label(self, name: str, layer: str, box: db.DBox):
        self.box(layer, box.left, box.bottom, box.right, box.top, datatype=PIN)
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(layer, LABEL)).insert(text)


def port_labels(cell: db.Cell) -> dict:
    """{port: (metal, point)} from the texts of a built leaf cell."""
    found = {}
    for metal in METALS:
        number, _ = LAYERS[metal]
        index = cell.layout().find_layer(number, LABEL)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = (metal, shape.dtext.position())
    return found


def rails(c: Column):
    """Full-width Metal5 rails and the straps that join them into one net each."""
    for instance, tracks in TRACKS.items():
        for net in ("VSS", "VDDA", "VDDL", "VREF"):
            if net in tracks:
                c.rail(c.track(instance, net), width=RAIL)

    # STRAPS
    vss_gaps = [gap for gap in TRACKS if "VSS" in TRACKS[gap]]
    c.strap("VSS", VSS_X, vss_gaps[0], vss_gaps[-1])
    for gap in vss_gaps[1:-1]:
        c.via("Metal4", "Metal5", VSS_X, c.track(gap, "VSS"))
    c.strap("VDDA", VDDA_LOW_X, "XBIAS", "XCGM")
    c.strap("VDDA", VDDA_BUFFER_X, "XCGM", "XBUF")
    c.strap("VDDA", VDDA_HOLD_X, "XBUF", "XSH")
    c.strap("VDDA", VDDA_OTA_X, "XSH", "XOTA")
    c.strap("VDDA", VDDA_TOP_X, "XOTA", "XNET")
    c.strap("VDDL", VDDL_LOW_X, "XBIAS", "XSH")
    c.strap("VDDL", VDDL_TOP_X, "XSH", "XNET")

    # SUPPLY PORTS OF THE CELLS
    c.to_rail("XBIAS", "VSS", "XBIAS", "VSS")
    c.to_rail("XBIAS", "VDDA", "XBIAS", "VDDA")
    c.to_rail("XDAC", "VSS", "XBIAS", "VSS")
    c.to_rail("XDAC", "VDDL", "XBIAS", "VDDL")
    c.to_rail("XCGM", "VSS", "XDAC", "VSS")
    c.to_rail("XCGM", "VDDA", "XCGM", "VDDA")
    _, _, buffer_vss = c.port("XBUF", "VSS")
    c.to_rail("XBUF", "VSS", "XCGM", "VSS", at=(2.0, buffer_vss - 0.7))
    _, _, buffer_vdda = c.port("XBUF", "VDDA")
    c.to_rail("XBUF", "VDDA", "XBUF", "VDDA", at=(VDDA_BUFFER_TAP_X, buffer_vdda))
    c.to_rail("XSH", "VDDA", "XBUF", "VDDA")
    c.to_rail("XSH", "VSS", "XSH", "VSS")
    for driver, gap_below, gap_above in (("XSMP", "XSH", "XSMP"), ("XRST", "XNET", "XRST")):
        c.to_rail(driver, "VSS", gap_above, "VSS")
        c.to_rail(driver, "VDDA", gap_below, "VDDA")
        c.to_rail(driver, "VDDL", gap_below, "VDDL")
    c.to_rail("XOTA", "VSS", "XSMP", "VSS")
    c.tap("XOTA", "VDDA")
    _, _, network_vss = c.port("XNET", "VSS")
    c.to_rail("XNET", "VSS", "XOTA", "VSS", at=(1.0, network_vss + 0.7))

    # VREF
    _, _, vref_y = c.port("XOTA", "VREF")
    c.riser(VREF_X, c.track("XSMP", "VREF"), vref_y)
    c.via("Metal4", "Metal5", VREF_X, c.track("XSMP", "VREF"))


def signals(c: Column):
    """Wires between the cells' signal ports, and the bottom edge's pins."""
    bottom = BOTTOM

    # TRIM CODE, STRAIGHT DOWN TO THE BOTTOM EDGE
    for bit in range(6):
        c.bottom_pin(f"TRIM{bit}", *c.tap("XDAC", f"B{bit}"))

    # BIAS
    c.bottom_pin("IBIAS", *c.tap("XBIAS", "IBIAS"))
    c.link(c.tap("XBIAS", "IB_DAC"), c.track("XBIAS", "IB_DAC"), c.tap("XDAC", "IREF"))
    x, y = c.tap("XBIAS", "IB_CTIA")
    track = c.track("XBIAS", "IB_CTIA")
    _, ib_x, ib_y = c.port("XOTA", "IB")
    c.path((x, y), (x, track), (IB_CTIA_X, track), (IB_CTIA_X, ib_y), (ib_x, ib_y))
    c.via("Metal4", "Metal5", ib_x, ib_y)
    c.tap("XOTA", "IB")

    # DAC TO BUFFER LOAD
    c.link(c.tap("XDAC", "LDA"), c.track("XDAC", "LDA"), c.tap("XBUF", "LDA"))
    c.link(c.tap("XDAC", "LDB"), c.track("XDAC", "LDB"), c.tap("XBUF", "LDB"))
    c.link(c.tap("XCGM", "VBN"), c.track("XCGM", "VBN"), c.tap("XBUF", "VBN"))
    c.link(c.tap("XCGM", "VCN"), c.track("XCGM", "VCN"), c.tap("XBUF", "VCN"))

    # BUFFER OUTPUT: DOWN TO THE PIN, AND BACK TO INN
    _, out_x, out_y = c.port("XBUF", "OUT")
    c.bottom_pin("OUT", out_x, out_y)
    c.link((out_x, out_y), c.track("XBUF", "OUT"), c.tap("XBUF", "INN"))

    # HOLD TO THE BUFFER INPUT
    _, _, inp_y = c.port("XBUF", "INP")
    c.link(c.tap("XSH", "HOLD"), c.track("XBUF", "HOLD"), c.tap("XBUF", "INP", at=(INP_X, inp_y)))

    # SAMPLE PHASES
    c.link(c.tap("XSMP", "OUT"), c.track("XSH", "SMP"), c.tap("XSH", "SMP"))
    c.link(c.tap("XSMP", "OUTB"), c.track("XSH", "SMPB"), c.tap("XSH", "SMPB"))
    c.bottom_pin("SMP", SMP_X, bottom + PIN_HEIGHT)
    low, middle, high = c.track("XCGM", "SMP"), c.track("XBUF", "SMP"), c.track("XSMP", "SMP_IN")
    end = c.tap("XSMP", "IN")
    c.path((SMP_X, bottom + PIN_HEIGHT), (SMP_X, low), (SMP_MIDDLE_X, low), (SMP_MIDDLE_X, middle),
           (SMP_HIGH_X, middle), (SMP_HIGH_X, high), (end[0], high), end)

    # CTIA OUTPUT: S&H INPUT, OTA OUTPUT AND THE NETWORK
    x, y = c.tap("XSH", "IN")
    low, high = c.track("XSH", "CTIA_OUT"), c.track("XOTA", "CTIA_OUT")
    _, network_x, network_y = c.port("XNET", "OUT")
    c.path((x, y), (x, low), (CTIA_OUT_X, low), (CTIA_OUT_X, high), (network_x, high),
           (network_x, network_y))
    _, ota_x, ota_y = c.port("XOTA", "OUT")
    c.path((CTIA_OUT_X, ota_y), (ota_x, ota_y))
    for x in (CTIA_OUT_X, ota_x):
        c.via("Metal4", "Metal5", x, ota_y)
    c.tap("XOTA", "OUT")

    # RESET PHASES
    c.bottom_pin("RST", RST_X, bottom + PIN_HEIGHT)
    low, middle = c.track("XDAC", "RST"), c.track("XBUF", "RST")
    turn, top = c.track("XSMP", "RST"), c.track("XRST", "RST_IN")
    end = c.tap("XRST", "IN")
    c.path((RST_X, bottom + PIN_HEIGHT), (RST_X, low), (RST_MIDDLE_X, low), (RST_MIDDLE_X, middle),
           (RST_HIGH_X, middle), (RST_HIGH_X, turn), (RST_LEFT_X, turn), (RST_LEFT_X, top),
           (end[0], top), end)
    x, y = c.tap("XRST", "OUT")
    high, low = c.track("XNET", "RSTH"), c.track("XOTA", "RSTH")
    end = c.tap("XNET", "RST")
    c.path((x, y), (x, high), (RSTH_X, high), (RSTH_X, low), (end[0], low), end)
    c.link(c.tap("XRST", "OUTB"), c.track("XNET", "RSTHB"), c.tap("XNET", "RSTB"))


def detector(c: Column):
    """DET on TopMetal1 from the OTA's DET bar to Cint's top plate, and on TopMetal2 to the top."""
    _, _, det_y = c.port("XOTA", "DET")
    c.stack("Metal4", "TopMetal1", DET_STACK_X, det_y)
    half = TM1_WIDTH / 2
    c.box("TopMetal1", DET_STACK_X - half, det_y - half, DET_TM1_X + half, det_y + half)
    _, _, plate_y = c.port("XNET", "DET")
    master, trans = c.placed["XNET"]
    number, datatype = LAYERS["TopMetal1"]
    plate = db.Region(master.begin_shapes_rec(c.layout.layer(number, datatype))).bbox()
    plate = plate.to_dtype(c.layout.dbu).transformed(trans)
    entry = plate.bottom + DET_ENTRY_Y
    c.box("TopMetal1", DET_TM1_X - half, det_y - half, DET_TM1_X + half, entry + half)
    c.box("TopMetal1", DET_TM1_X - half, entry - half, plate.left + half, entry + half)
    c.via("TopMetal1", "TopMetal2", DET_PIN_X, plate_y)
    half = TM2_WIDTH / 2
    pin = c.box("TopMetal2", DET_PIN_X - half, plate_y - half, DET_PIN_X + half, c.top)
    c.label("DET", "TopMetal2", db.DBox(pin.left, c.top - PIN_HEIGHT * 2, pin.right, c.top))

    # SHIELD
    # The RST trunk, the RST driver and its jogs lie under DET's way to the top edge, and a
    # falling RST coupled about 1.4 fC onto DET through them (a 6 mV dark offset). A VSS plate
    # on TopMetal1 from just above Cint's top plate to the top edge takes that coupling.
    half = SHIELD_WIDTH / 2
    c.box("TopMetal1", DET_PIN_X - half, plate.top + TM1_SPACE, DET_PIN_X + half, c.top)
    c.via("Metal5", "TopMetal1", DET_PIN_X, c.track("XRST", "VSS"))


def supply_pins(c: Column):
    """Every rail is a pin of its net along the full width, which the next column abuts."""
    for gap, tracks in TRACKS.items():
        for net in ("VDDA", "VDDL", "VSS", "VREF"):
            if net in tracks:
                y = c.track(gap, net)
                c.label(net, "Metal5", db.DBox(0.0, y - RAIL / 2, PITCH, y + RAIL / 2))


def draw(layout: db.Layout) -> db.Cell:
    column = Column(layout)
    rails(column)
    signals(column)
    detector(column)
    supply_pins(column)
    return column.cell


def main() -> int:
    layout = new_layout()
    cell = draw(layout)
    print(f"layout: {write(layout, cell).relative_to(ROOT)}")
    number, datatype = LAYERS["MIM"]
    mim = db.Region(cell.begin_shapes_rec(layout.layer(number, datatype))).merged()
    print(f"layout: melca_channel {PITCH:g} by {cell.dbbox().top:.2f} um, "
          f"{mim.area() * layout.dbu ** 2:.1f} um2 of MIM")
    return 0


if __name__ == "__main__":
    sys.exit(main())
