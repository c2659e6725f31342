from layout.core import Canvas, drop, ptap, shapes

# Every device is drawn as upright units of 1/4 um (gate across, channel up), one active
# each, so a row can be ordered freely. The units of a row share one gate poly, bridged
# over the gaps between them.
UNIT_W = 1.0
UNIT_L = 4.0
GAP = 0.7
PITCH = UNIT_W + GAP

# ROW ORDER
# The master diode sits in the middle with both mirrors about it, so all three share one
# centroid. Seven diode units have no middle one, so XP1 sits 1 um left of their centroid.
# The end units are dummies with every terminal on their rail, which LVS drops as shorted.
NMOS_ROW = ["dummy", "XN2", "XN1", "XN0", "XN0", "XN1", "XN2", "dummy"]
PMOS_ROW = ["dummy", "XP0", "XP0", "XP0", "XP1", "XP0", "XP0", "XP0", "XP0", "dummy"]
NMOS_GATE_GAP = 3    # gap after this unit carries the gate contact
PMOS_GATE_GAP = 6

# PLACEMENT (um)
CENTRE_X = 10.5
RAIL_Y = 0.5         # substrate tie
NMOS_Y = 1.8
CTIA_BUS_Y = 7.2     # Metal2, NMOS drains
PD_BUS_Y = 8.1       # Metal2, PMOS diode node
PMOS_Y = 9.1
IB_CTIA_X = 18.6     # Metal3 trunk


class Unit:
    """One finger of an hv MOS PCell turned upright, with its active's lower-left at (x, y)."""

    def __init__(self, c, kind, x, y):
        params = {"w": f"{UNIT_W:g}u", "l": f"{UNIT_L:g}u", "ng": "1"}
        instance = c.device(kind, params, x + UNIT_W, y, rotation=90)
        self.bottom, self.top = sorted(shapes(c, instance, "Metal1"), key=lambda box: box.bottom)
        self.gate = shapes(c, instance, "GatPoly")[0]
        self.left, self.right = x, x + UNIT_W
        self.centre = x + UNIT_W / 2


def row(c, kind, names, y):
    first = CENTRE_X - (len(names) * PITCH - GAP) / 2
    return [Unit(c, kind, first + i * PITCH, y) for i in range(len(names))]


def common_gate(c, units, contact_after):
    """Poly bridges between the matched units and one contact in the chosen gap."""
    for left, right in zip(units, units[1:]):
        c.box("GatPoly", left.right, left.gate.bottom, right.left, left.gate.top)
    gap_x = units[contact_after].right + GAP / 2
    gate_y = units[0].gate.center().y
    c.box("Cont", gap_x - 0.08, gate_y - 0.08, gap_x + 0.08, gate_y + 0.08)
    return gap_x, gate_y


def tie_dummy(c, unit, outward):
    """Gate, source and drain of an end unit on one Metal1 strap outside it."""
    edge = unit.left if outward < 0 else unit.right
    far = edge + outward * 0.6
    contact = edge + outward * 0.4
    c.box("GatPoly", edge, unit.gate.bottom, far, unit.gate.top)
    gate_y = unit.gate.center().y
    c.box("Cont", contact - 0.08, gate_y - 0.08, contact + 0.08, gate_y + 0.08)
    c.box("Metal1", contact - 0.13, unit.bottom.bottom, contact + 0.13, unit.top.top)
    for strip in (unit.bottom, unit.top):
        c.box("Metal1", min(strip.left, contact), strip.bottom, max(strip.right, contact),
              strip.top)
    return contact


def stub(c, unit, y1, y2, width=0.3):
    c.box("Metal1", unit.centre - width / 2, min(y1, y2), unit.centre + width / 2, max(y1, y2))


def draw(layout):
    c = Canvas(layout, "bias")

    # SUBSTRATE TIE
    nmos = row(c, "nmosHV", NMOS_ROW, NMOS_Y)
    rail_left = nmos[0].left - 1.2
    rail_right = nmos[-1].right + 1.2
    vss = ptap(c, rail_left, RAIL_Y, rail_right, RAIL_Y + 0.6)

    # NMOS ROW
    gap_x, gate_y = common_gate(c, nmos[1:-1], NMOS_GATE_GAP - 1)
    for unit, outward in ((nmos[0], -1), (nmos[-1], 1)):
        x = tie_dummy(c, unit, outward)
        c.box("Metal1", x - 0.13, vss.top - 0.1, x + 0.13, unit.bottom.top)
    for unit in nmos:
        stub(c, unit, vss.top - 0.1, unit.bottom.top, width=UNIT_W)

    # The master diode's gate contact climbs its gap to the drains of both XN0 units.
    diode = [u for u, name in zip(nmos, NMOS_ROW) if name == "XN0"]
    top = diode[0].top
    c.box("Metal1", gap_x - 0.13, gate_y - 0.13, gap_x + 0.13, top.top)
    bar = c.box("Metal1", diode[0].left, top.bottom, diode[-1].right, top.top + 0.2)
    ibias_y = bar.center().y
    drop(c, "Metal1", "Metal3", gap_x, ibias_y)
    ibias = c.box("Metal3", gap_x - 0.3, 0.0, gap_x + 0.3, ibias_y + 0.15)

    # Mirror drains
    ctia = [u for u, name in zip(nmos, NMOS_ROW) if name == "XN1"]
    dac = [u for u, name in zip(nmos, NMOS_ROW) if name == "XN2"]
    for unit in ctia:
        stub(c, unit, unit.top.bottom, CTIA_BUS_Y + 0.15)
        c.via("Metal1", "Metal2", unit.centre, CTIA_BUS_Y)
    for unit in dac:
        stub(c, unit, unit.top.bottom, PD_BUS_Y + 0.15)
        c.via("Metal1", "Metal2", unit.centre, PD_BUS_Y)
    c.box("Metal2", ctia[0].centre - 0.15, CTIA_BUS_Y - 0.15, IB_CTIA_X + 0.15, CTIA_BUS_Y + 0.15)
    c.via("Metal2", "Metal3", IB_CTIA_X, CTIA_BUS_Y)

    # PMOS ROW
    pmos = row(c, "pmosHV", PMOS_ROW, PMOS_Y)
    gap_x, gate_y = common_gate(c, pmos[1:-1], PMOS_GATE_GAP - 1)
    diode = [u for u, name in zip(pmos, PMOS_ROW) if name == "XP0"]
    for unit in diode:
        stub(c, unit, PD_BUS_Y - 0.15, unit.bottom.top)
        c.via("Metal1", "Metal2", unit.centre, PD_BUS_Y)
    left = pmos[PMOS_GATE_GAP]
    right = pmos[PMOS_GATE_GAP + 1]
    c.box("Metal1", gap_x - 0.13, left.bottom.bottom, gap_x + 0.13, gate_y + 0.13)
    c.box("Metal1", left.left, left.bottom.bottom, right.right, left.bottom.top)
    c.box("Metal2", min(dac[0].centre, diode[0].centre) - 0.15, PD_BUS_Y - 0.15,
          max(dac[-1].centre, diode[-1].centre) + 0.15, PD_BUS_Y + 0.15)

    # DAC output
    outputs = [u for u, name in zip(pmos, PMOS_ROW) if name == "XP1"]
    output = outputs[0]
    output_y = output.bottom.center().y
    for unit in outputs:
        drop(c, "Metal1", "Metal3", unit.centre, output_y)
    c.box("Metal3", output.centre - 0.15, output_y - 0.15, outputs[-1].centre + 0.15,
          output_y + 0.15)

    # N-WELL AND ITS TIE
    tie_y = pmos[0].top.top + 0.9
    tie_left = pmos[0].left - 0.6
    tie_right = pmos[-1].right + 0.6
    c.device("ntap1", {"w": f"{tie_right - tie_left:.3f}u", "l": "1u"}, tie_left, tie_y)
    vdda = c.box("Metal1", tie_left, tie_y + 0.05, tie_right, tie_y + 0.95)
    c.box("NWell", tie_left - 0.62, PMOS_Y - 0.62, tie_right + 0.62, tie_y + 1.62)
    for unit, outward in ((pmos[0], -1), (pmos[-1], 1)):
        x = tie_dummy(c, unit, outward)
        c.box("Metal1", x - 0.13, unit.top.bottom, x + 0.13, vdda.bottom + 0.1)
    for unit in pmos:
        stub(c, unit, unit.top.bottom, vdda.bottom + 0.1, width=UNIT_W)

    # TOP TRUNKS
    top_edge = tie_y + 1.62
    ib_dac = c.box("Metal3", output.centre - 0.3, output_y - 0.15, output.centre + 0.3, top_edge)
    ib_ctia = c.box("Metal3", IB_CTIA_X - 0.3, CTIA_BUS_Y - 0.15, IB_CTIA_X + 0.3, top_edge)

    # SUPPLY LANDINGS
    vdda_x = tie_left + 1.0
    vss_x = rail_left + 1.0
    for x, y in ((vdda_x, vdda.center().y), (vss_x, vss.center().y)):
        c.via("Metal1", "Metal2", x, y, 2, 2)
        c.via("Metal2", "Metal3", x, y, 2, 2)
        c.box("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # THICK OXIDE
    c.box("ThickGateOx", rail_left - 0.4, RAIL_Y - 0.4, rail_right + 0.4, NMOS_Y + 5.5)
    c.box("ThickGateOx", tie_left - 0.4, PMOS_Y - 0.8, tie_right + 0.4, tie_y + 1.4)

    # PORTS
    c.port("IBIAS", "Metal3", ibias.left, 0.0, ibias.right, 0.6)
    c.port("IB_CTIA", "Metal3", ib_ctia.left, top_edge - 0.6, ib_ctia.right, top_edge)
    c.port("IB_DAC", "Metal3", ib_dac.left, top_edge - 0.6, ib_dac.right, top_edge)
    for name, x, y in (("VDDA", vdda_x, vdda.center().y), ("VSS", vss_x, vss.center().y)):
        c.port(name, "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    return c.cell
