from layout.core import Canvas, Mos, drop, ptap, shapes, strap

# ROWS (y, um)
# NMOS tops and PMOS bottoms are aligned, so every gate strap faces the channel between
# the rows. The channel carries four Metal2 tracks, Metal1 stubs from the straps and the
# Metal3 lines that join each stage's drains.
VSS_RAIL = (0.4, 1.0)
NMOS_TOP = 3.6
PMOS_BOTTOM = 7.2
RAIL_BOTTOM = 10.2          # VDDA and VDDL ties, 1 um tall
NMOS_LOW = 2.1              # Metal2 over the 2 um NMOS
NMOS_HIGH = 3.35            # Metal2 over every NMOS
PMOS_LOW = 7.45             # Metal2 over every PMOS
TRACKS = (4.55, 5.15, 5.75, 6.35)
PAD = 0.7                   # Metal3 port landing

# COLUMNS (x of the left edge of each active area, um)
# The lv inverters sit left of the thick oxide in an n-well of their own on VDDL, 1.8 um
# from the VDDA well (NW.b1).
INVERTER_IN = 1.4           # xinn, xinp
INVERTER_DELAY = 3.4        # xidn, xidp
OXIDE_LEFT = 4.6
ASSIST_B = 5.2              # xsha2
SHIFTER_B = 7.2             # xshn2, xshp2
SHIFTER_A = 11.2            # xshn1, xshp1
ASSIST_A = 15.2             # xsha1
DUMMY = 17.3                # xdmn, xdmp
RESTORE = 19.5              # xren, xrep
PASS_GATE = 21.7            # xpgn, xpgp
SPLITTER = 24.0             # xspn, xspp
DRIVER_OUT = 26.2           # xoun, xoup
DRIVER_OUTB = 31.2          # xobn, xobp

# METAL3 LINES AND PORT LANDINGS (x, um)
IN_X = 2.98
VDDL_X = 4.85
VSS_X = 12.0
VDDA_X = 15.0


class Device(Mos):
    """Mos with the strips of short devices too (the base class keeps strips over 1 um)."""

    def __init__(self, c, kind, w, l, ng, x, y):
        super().__init__(c, kind, w, l, ng, x, y)
        metal = {(round(box.left, 3), round(box.bottom, 3)): box
                 for box in shapes(c, self.instance, "Metal1") if box.height() >= w / ng - 0.01}
        self.strips = sorted(metal.values(), key=lambda box: box.left)


def nmos(c, kind, w, l, x, ng=1):
    return Device(c, kind, w, l, ng, x, NMOS_TOP - w / ng)


def pmos(c, kind, w, l, x, ng=1):
    return Device(c, kind, w, l, ng, x, PMOS_BOTTOM)


def thin_strap(c, mos, side):
    """Poly pad and contact at the end of a 0.13 um gate, which is too narrow for strap."""
    gate = mos.gates[0]
    x = gate.center().x
    bottom = mos.top + 0.18 if side == "top" else mos.bottom - 0.52
    c.box("GatPoly", x - 0.215, bottom, x + 0.215, bottom + 0.34)
    c.box("Cont", x - 0.08, bottom + 0.09, x + 0.08, bottom + 0.25)
    return c.box("Metal1", x - 0.15, bottom + 0.04, x + 0.15, bottom + 0.30)


def line(c, layer, x, y1, y2, width=0.3):
    return c.box(layer, x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def track(c, y, x1, x2):
    """Metal2 channel track between two via centres."""
    return c.box("Metal2", min(x1, x2) - 0.145, y - 0.1, max(x1, x2) + 0.145, y + 0.1)


def bus(c, y, xs, reach=()):
    for x in xs:
        c.via("Metal1", "Metal2", x, y)
    ends = list(xs) + list(reach)
    return c.box("Metal2", min(ends) - 0.145, y - 0.15, max(ends) + 0.145, y + 0.15)


def stub(c, x, y1, y2):
    """Metal1 from a strap or strip to a track via or a rail."""
    return line(c, "Metal1", x, y1, y2, width=0.2)


def gate_to_track(c, bar, x, y):
    stub(c, x, bar.center().y, y)
    c.via("Metal1", "Metal2", x, y)


def inverter(c, top_bar, bottom_bar, x, y):
    """Join the N and P gate straps of one stage and take them to a track."""
    stub(c, x, top_bar.bottom, bottom_bar.top)
    c.via("Metal1", "Metal2", x, y)


def drains(c, x, low, high, top=None):
    """Metal3 line from the NMOS drain stack up to the PMOS drain stack, or on to the top."""
    drop(c, "Metal1", "Metal3", low, NMOS_HIGH)
    drop(c, "Metal1", "Metal3", high, PMOS_LOW)
    return line(c, "Metal3", x, NMOS_HIGH - 0.15, PMOS_LOW + 0.15 if top is None else top)


def draw(layout):
    c = Canvas(layout, "phase_driver")

    # SUBSTRATE TIES
    # The rail is cut at the oxide edge, as an active area may not cross it.
    ptap(c, 1.3, VSS_RAIL[0], OXIDE_LEFT - 0.4, VSS_RAIL[1])
    ptap(c, OXIDE_LEFT + 0.4, VSS_RAIL[0], 35.4, VSS_RAIL[1])
    c.box("Metal1", OXIDE_LEFT - 0.5, VSS_RAIL[0], OXIDE_LEFT + 0.5, VSS_RAIL[1])

    # DEVICES
    xinn = nmos(c, "nmos", 0.5, 0.13, INVERTER_IN)
    xinp = pmos(c, "pmos", 1, 0.13, INVERTER_IN)
    xidn = nmos(c, "nmos", 0.5, 0.13, INVERTER_DELAY)
    xidp = pmos(c, "pmos", 1, 0.13, INVERTER_DELAY)
    xsha2 = nmos(c, "nmosHV", 2, 0.6, ASSIST_B)
    xshn2 = nmos(c, "nmosHV", 6, 0.6, SHIFTER_B, ng=3)
    xshp2 = pmos(c, "pmosHV", 0.5, 2, SHIFTER_B)
    xshn1 = nmos(c, "nmosHV", 6, 0.6, SHIFTER_A, ng=3)
    xshp1 = pmos(c, "pmosHV", 0.5, 2, SHIFTER_A)
    xsha1 = nmos(c, "nmosHV", 2, 0.6, ASSIST_A)
    xdmn = nmos(c, "nmosHV", 1, 0.6, DUMMY)
    xdmp = pmos(c, "pmosHV", 2.5, 0.5, DUMMY)
    xren = nmos(c, "nmosHV", 1, 0.6, RESTORE)
    xrep = pmos(c, "pmosHV", 2.5, 0.5, RESTORE)
    xpgn = nmos(c, "nmosHV", 1, 0.6, PASS_GATE)
    xpgp = pmos(c, "pmosHV", 2.5, 0.5, PASS_GATE)
    xspn = nmos(c, "nmosHV", 1, 0.6, SPLITTER)
    xspp = pmos(c, "pmosHV", 2.5, 0.5, SPLITTER)
    xoun = nmos(c, "nmosHV", 4, 0.6, DRIVER_OUT, ng=2)
    xoup = pmos(c, "pmosHV", 10, 0.5, DRIVER_OUT, ng=4)
    xobn = nmos(c, "nmosHV", 4, 0.6, DRIVER_OUTB, ng=2)
    xobp = pmos(c, "pmosHV", 10, 0.5, DRIVER_OUTB, ng=4)

    # SOURCES TO THE RAILS
    for mos in (xinn, xidn, xshn2, xshn1, xdmn, xren, xspn, xoun, xobn):
        for x in mos.sources():
            stub(c, x, VSS_RAIL[1] - 0.1, mos.bottom)
    for mos in (xinp, xidp, xshp2, xshp1, xdmp, xrep, xspp, xoup, xobp):
        for x in mos.sources():
            stub(c, x, mos.top, RAIL_BOTTOM + 0.1)

    # N-WELLS AND THEIR TIES
    c.device("ntap1", {"w": "2.8u", "l": "1u"}, 1.4, RAIL_BOTTOM)
    c.box("Metal1", 1.4, RAIL_BOTTOM + 0.05, VDDL_X + 0.3, RAIL_BOTTOM + 0.95)
    c.box("NWell", 1.09, PMOS_BOTTOM - 0.31, 4.52, RAIL_BOTTOM + 1.24)
    well_right = xobp.active.right + 0.62
    tie_right = well_right - 0.62
    c.device("ntap1", {"w": f"{tie_right - SHIFTER_B:.2f}u", "l": "1u"}, SHIFTER_B, RAIL_BOTTOM)
    c.box("Metal1", SHIFTER_B, RAIL_BOTTOM + 0.05, tie_right, RAIL_BOTTOM + 0.95)
    c.box("NWell", SHIFTER_B - 0.62, PMOS_BOTTOM - 0.62, well_right, RAIL_BOTTOM + 1.62)

    # INPUT INVERTERS
    t_in, t_inb, t_ind, t_b = TRACKS[0], TRACKS[1], TRACKS[2], TRACKS[3]
    for low, high, y in ((xinn, xinp, t_in), (xidn, xidp, t_inb)):
        top_bar = thin_strap(c, low, "top")
        bottom_bar = thin_strap(c, high, "bottom")
        inverter(c, top_bar, bottom_bar, low.gates[0].center().x, y)
    inb_x = xinn.x(1)
    ind_x = xidn.x(1)
    drains(c, inb_x, inb_x, xinp.x(1))
    drains(c, ind_x, ind_x, xidp.x(1))
    drop(c, "Metal2", "Metal3", inb_x, t_inb)
    drop(c, "Metal2", "Metal3", ind_x, t_ind)

    # IN
    line(c, "Metal3", IN_X, 0.2, t_in + 0.15)
    c.via("Metal2", "Metal3", IN_X, t_in)
    assist_b_gate = xsha2.gates[0].center().x
    gate_to_track(c, strap(c, xsha2, "top"), assist_b_gate, t_in)
    track(c, t_in, xinn.gates[0].center().x, assist_b_gate)

    # SHIFTER NODES
    # B joins xsha2, xshn2 and xshp2, A joins xshn1, xsha1 and xshp1. Both buses run low
    # on the NMOS row, under the VDDL bus to the assists.
    b_x = xshp2.x(1)
    a_x = xshp1.x(1)
    bus(c, NMOS_LOW, [xsha2.x(1)] + xshn2.drains())
    bus(c, NMOS_LOW, xshn1.drains() + [xsha1.x(0)])
    for x, high in ((b_x, xshp2), (a_x, xshp1)):
        c.via("Metal2", "Metal3", x, NMOS_LOW)
        drop(c, "Metal1", "Metal3", x, PMOS_LOW)
        line(c, "Metal3", x, NMOS_LOW - 0.15, PMOS_LOW + 0.15)
    bus(c, NMOS_HIGH, [xsha2.x(0), xsha1.x(1)], reach=[VDDL_X])

    # SHIFTER GATES
    inb_gate = xshn2.gates[0].center().x
    gate_to_track(c, strap(c, xshn2, "top"), inb_gate, t_inb)
    gate_to_track(c, strap(c, xshp2, "bottom"), b_x - 1.2, t_in)
    gate_to_track(c, strap(c, xshn1, "top"), xshn1.gates[0].center().x, t_ind)
    gate_to_track(c, strap(c, xshp1, "bottom"), a_x - 1.2, t_b)
    assist_a_gate = xsha1.gates[0].center().x
    gate_to_track(c, strap(c, xsha1, "top"), assist_a_gate, t_inb)
    track(c, t_inb, inb_x, assist_a_gate)
    track(c, t_ind, ind_x, xshn1.gates[0].center().x)

    # DUMMY AND RESTORE STAGES
    dummy_gate = xdmn.gates[0].center().x
    inverter(c, strap(c, xdmn, "top"), strap(c, xdmp, "bottom"), dummy_gate, t_in)
    drains(c, (xdmn.x(1) + xdmp.x(1)) / 2, xdmn.x(1), xdmp.x(1))
    track(c, t_in, b_x - 1.2, dummy_gate)
    c.via("Metal2", "Metal3", a_x, t_in)
    restore_gate = xren.gates[0].center().x
    inverter(c, strap(c, xren, "top"), strap(c, xrep, "bottom"), restore_gate, t_b)
    track(c, t_b, b_x, restore_gate)
    c.via("Metal2", "Metal3", b_x, t_b)

    # PASS GATE
    # xpgn takes VDDA and xpgp takes VSS on Metal1 through the gaps beside them.
    s_x = (xren.active.right + xpgn.active.left) / 2
    bus(c, NMOS_HIGH, [xren.x(1), xpgn.x(0)])
    bus(c, PMOS_LOW, [xrep.x(1), xpgp.x(0)])
    for y in (NMOS_HIGH, PMOS_LOW):
        c.via("Metal2", "Metal3", s_x, y)
    line(c, "Metal3", s_x, NMOS_HIGH - 0.15, PMOS_LOW + 0.15)
    vdda_x = (xpgn.active.right + xspn.active.left) / 2
    strap(c, xpgn, "top", right=vdda_x + 0.1)
    stub(c, vdda_x, NMOS_TOP + 0.22, RAIL_BOTTOM + 0.1)
    strap(c, xpgp, "bottom", left=s_x - 0.1)
    stub(c, s_x, VSS_RAIL[1] - 0.1, PMOS_BOTTOM - 0.22)
    p_x = (xpgn.x(1) + xpgp.x(1)) / 2
    drains(c, p_x, xpgn.x(1), xpgp.x(1))

    # SPLITTER AND OUTPUT DRIVERS
    split_gate = xspn.gates[0].center().x
    inverter(c, strap(c, xspn, "top"), strap(c, xspp, "bottom"), split_gate, t_inb)
    track(c, t_inb, s_x, split_gate)
    c.via("Metal2", "Metal3", s_x, t_inb)
    q_x = (xspn.x(1) + xspp.x(1)) / 2
    drains(c, q_x, xspn.x(1), xspp.x(1))
    ports = {}
    for low, high, y, source_x in ((xoun, xoup, t_in, p_x), (xobn, xobp, t_b, q_x)):
        gate = (low.gates[0].right + low.gates[1].left) / 2
        inverter(c, strap(c, low, "top"), strap(c, high, "bottom"), gate, y)
        track(c, y, source_x, gate)
        c.via("Metal2", "Metal3", source_x, y)
        bus(c, PMOS_LOW, high.drains())
        x = (low.x(1) + high.x(1)) / 2
        ports[low] = drains(c, x, low.x(1), high.x(1), top=RAIL_BOTTOM + 1.6 + PAD)

    # THICK OXIDE
    c.box("ThickGateOx", OXIDE_LEFT, 0.1, well_right + 0.3, RAIL_BOTTOM + 1.9)

    # PORTS
    # Each landing is a Metal3 square clear of every other Metal3 line.
    def landing(name, x, y):
        c.box("Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)
        c.port(name, "Metal3", x - PAD / 2, y - PAD / 2, x + PAD / 2, y + PAD / 2)

    rail_y = RAIL_BOTTOM + 0.5
    landing("IN", IN_X, 0.2 + PAD / 2)
    for name, port in (("OUT", ports[xoun]), ("OUTB", ports[xobn])):
        landing(name, port.center().x, port.top - PAD / 2)
    drop(c, "Metal1", "Metal3", VDDL_X, rail_y)
    c.via("Metal2", "Metal3", VDDL_X, NMOS_HIGH)
    line(c, "Metal3", VDDL_X, NMOS_HIGH - 0.15, rail_y)
    landing("VDDL", VDDL_X, rail_y)
    drop(c, "Metal1", "Metal3", VDDA_X, rail_y)
    landing("VDDA", VDDA_X, rail_y)
    drop(c, "Metal1", "Metal3", VSS_X, sum(VSS_RAIL) / 2)
    landing("VSS", VSS_X, sum(VSS_RAIL) / 2)
    return c.cell
