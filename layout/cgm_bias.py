from layout.core import Canvas, Mos, drop, ptap, shapes, strap

# xr1 (w=0.5u l=45u) is two straight rppd bars in series between two dummy bars. The second
# bar adds two heads of 70 Ohm, so each bar is 22.365 um and the pair keeps 23.26 kOhm end
# to end with 0.6 % less length.
BAR_LENGTH = 22.365
BAR_PITCH = 0.7
BAR_X = 2.3
BAR_Y = 0.6

# ROWS (lower edge of each active, um)
RAIL_Y = 3.8          # substrate tie
PAIR_Y = 5.4
PAIR_X = 2.0
PAIR_GAP = 0.6
MIRROR_X = 2.33
MIRROR_Y = 13.6
KICK_X = 2.5          # xp4 rows
KICK_Y = 21.3
KICK_PITCH = 1.5
XN3_X = 23.2          # output diodes, on PAIR_Y
XN6_X = 25.4
XN5 = (32.6, 8.0)     # start-up
XN4_X = 35.4
RAIL_RIGHT = 38.8
TIE = (2.5, 37.5)     # n-well tie, left and right
LANDING_X = 36.4      # VDDA and VSS

# BUSES AND TRUNKS
NSRC_Y = 6.6          # Metal2 over the pair
NBP_Y = 9.2           # Metal2 over the pair, on to xn5
NBP_X = 14.0          # Metal2 from the mirror gate down to NBP_Y
SPINE_X = 1.2         # Metal1, VSS up the left side to the xp4 gates
VBN_X = 24.04         # Metal3 trunks
VCN_X = 28.9
KICK_TRUNK_X = 33.44
KICK_GATE_X = 15.0    # Metal2 joining the xp4 gate straps


class Device(Mos):
    """Mos with every Metal1 strip of the PCell, narrow ones included."""

    def __init__(self, c, kind, w, l, ng, x, y):
        super().__init__(c, kind, w, l, ng, x, y)
        self.strips = sorted(shapes(c, self.instance, "Metal1"), key=lambda box: box.left)


def vbar(c, x, y1, y2, width=0.16):
    return c.box("Metal1", x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def hbar(c, y, x1, x2, height=0.3):
    return c.box("Metal2", min(x1, x2), y - height / 2, max(x1, x2), y + height / 2)


def gate_strap(c, mos, inset=0.4):
    """Poly bar over the top of a long single gate, contacted only inside its ends."""
    gate = mos.gates[0]
    y = mos.top + 0.18
    c.box("GatPoly", gate.left, y, gate.right, y + 0.34)
    left, right = gate.left + inset, gate.right - inset
    count = int((right - left - 0.1) / 0.36) + 1
    for i in range(count):
        x = left + 0.13 + i * 0.36
        c.box("Cont", x - 0.08, y + 0.09, x + 0.08, y + 0.25)
    return c.box("Metal1", left, y + 0.04, right, y + 0.30)


def draw(layout):
    c = Canvas(layout, "cgm_bias")

    # RESISTOR
    # Both heads of a dummy bar are on VSS, as are all terminals of a dummy MOS, so LVS
    # drops them as shorted.
    bars = []
    for i in range(4):
        params = {"w": "0.5u", "l": f"{BAR_LENGTH:g}u", "b": "0"}
        bar = c.device("rppd", params, BAR_X + BAR_LENGTH, BAR_Y + i * BAR_PITCH, rotation=90)
        bars.append(sorted(shapes(c, bar, "Metal1"), key=lambda box: box.left))
    low_dummy, bar_vss, bar_src, high_dummy = bars
    c.box("Metal1", bar_vss[1].left, bar_vss[1].bottom, bar_src[1].right, bar_src[1].top)
    c.box("Metal1", SPINE_X - 0.2, bar_vss[0].bottom, bar_vss[0].right, bar_vss[0].top)
    c.box("Metal1", SPINE_X - 0.2, low_dummy[0].bottom, low_dummy[0].right, low_dummy[0].top)
    for head in low_dummy:
        c.via("Metal1", "Metal2", head.center().x, head.center().y)
    ends = [head.center().x for head in low_dummy]
    hbar(c, low_dummy[0].center().y, ends[0] - 0.145, ends[1] + 0.145, 0.2)
    for head in high_dummy:
        c.box("Metal1", head.left, head.bottom, head.right, RAIL_Y + 0.3)

    # SUBSTRATE TIE AND VSS SPINE
    vss = ptap(c, SPINE_X - 0.2, RAIL_Y, RAIL_RIGHT, RAIL_Y + 0.6)
    c.box("Metal1", SPINE_X - 0.2, BAR_Y, SPINE_X + 0.2, KICK_Y + 3 * KICK_PITCH + 0.9)

    # PAIR
    # xn1 stands between two folded pairs of the four xn2 units (b b a b b), with a dummy at
    # each end. xn1 has its source on VSS and the xn2 units on nsrc, so no two groups can
    # share a diffusion.
    x = PAIR_X
    pair = []
    for w, ng in ((5.4, 1), (10.8, 2), (5.4, 1), (10.8, 2), (5.4, 1)):
        pair.append(Device(c, "nmosHV", w, 2, ng, x, PAIR_Y))
        x = pair[-1].active.right + PAIR_GAP
    dummy_low, units_left, xn1, units_right, dummy_high = pair
    for dummy in (dummy_low, dummy_high):
        strap(c, dummy, "bottom", left=dummy.strips[0].left, right=dummy.strips[-1].right)
        for strip in dummy.strips:
            c.box("Metal1", strip.left, RAIL_Y + 0.3, strip.right, dummy.top)
    nga_bar = strap(c, units_left, "top", gates=units_left.gates + xn1.gates + units_right.gates)
    nga_y = nga_bar.center().y
    vbar(c, xn1.x(0), RAIL_Y + 0.3, xn1.bottom)
    vbar(c, xn1.x(1), xn1.top, nga_bar.top)
    sources = [units_left.x(0), units_left.x(2), units_right.x(0), units_right.x(2)]
    drains = [units_left.x(1), units_right.x(1)]
    for x in sources:
        c.via("Metal1", "Metal2", x, NSRC_Y, 1, 2)
    for x in drains:
        c.via("Metal1", "Metal2", x, NBP_Y, 1, 2)
    head = bar_src[0].center()
    c.via("Metal1", "Metal2", head.x, head.y)
    c.box("Metal2", head.x - 0.15, head.y - 0.1, head.x + 0.15, NSRC_Y + 0.15)
    hbar(c, NSRC_Y, head.x - 0.15, sources[-1] + 0.15)

    # OUTPUT DIODES
    xn3 = Device(c, "nmosHV", 4, 1, 1, XN3_X, PAIR_Y)
    xn6 = Device(c, "nmosHV", 1, 6, 1, XN6_X, PAIR_Y)
    lows = []
    for mos, net_x in ((xn3, VBN_X), (xn6, VCN_X)):
        bar = strap(c, mos, "top", right=mos.strips[1].right)
        vbar(c, mos.x(0), RAIL_Y + 0.3, mos.bottom)
        vbar(c, mos.x(1), mos.top, bar.top)
        drop(c, "Metal1", "Metal3", net_x, bar.center().y)
        lows.append(bar.center().y - 0.15)
    vbn_low, vcn_low = lows

    # START-UP, LOWER HALF
    # xn4's gate strap lines up with the pair's, so the nga bar runs straight over both.
    xn5 = Device(c, "nmosHV", 1, 1, 1, *XN5)
    xn4 = Device(c, "nmosHV", 10, 1, 2, XN4_X, nga_bar.bottom - 0.22 - 5.0)
    kick_bar = strap(c, xn5, "bottom", left=xn5.strips[0].right + 0.2)
    kick_y = kick_bar.center().y
    drop(c, "Metal1", "Metal3", KICK_TRUNK_X, kick_y)
    c.via("Metal1", "Metal2", xn4.x(1), kick_y)
    hbar(c, kick_y, KICK_TRUNK_X, xn4.x(1) + 0.15)
    strap(c, xn4, "top")
    for i in (0, 2):
        vbar(c, xn4.x(i), RAIL_Y + 0.3, xn4.bottom)
    vbar(c, xn5.x(0), xn5.bottom, nga_bar.top)
    vbar(c, xn5.x(1), xn5.bottom, NBP_Y + 0.2)
    c.via("Metal1", "Metal2", xn5.x(1), NBP_Y)
    c.box("Metal1", nga_bar.left, nga_bar.bottom, xn4.gates[-1].right, nga_bar.top)
    hbar(c, NBP_Y, drains[0] - 0.15, xn5.x(1) + 0.15)

    # MIRROR
    # One PMOS row: xp5, xp2 xp2, xp1 xp1, xp3 xp3 and a dummy. xp5 only sets the cascode
    # gate, so it stands at the end where a dummy would be.
    mirror = Device(c, "pmosHV", 40, 4, 8, MIRROR_X, MIRROR_Y)
    nbp_bar = strap(c, mirror, "bottom", gates=mirror.gates[:7],
                    left=mirror.gates[0].left, right=mirror.gates[6].right)
    vbar(c, mirror.x(4), nbp_bar.bottom, mirror.bottom)
    c.via("Metal1", "Metal2", NBP_X, nbp_bar.center().y)
    c.box("Metal2", NBP_X - 0.15, NBP_Y - 0.15, NBP_X + 0.15, nbp_bar.center().y + 0.1)
    c.via("Metal1", "Metal2", mirror.x(2), MIRROR_Y + 0.8, 1, 2)
    c.box("Metal2", mirror.x(2) - 0.15, nga_y - 0.1, mirror.x(2) + 0.15, MIRROR_Y + 1.1)
    c.via("Metal1", "Metal2", mirror.x(2), nga_y)
    vbn_y = MIRROR_Y + 3.2
    vcn_y = MIRROR_Y + 4.2
    c.via("Metal1", "Metal2", mirror.x(6), vbn_y, 1, 2)
    hbar(c, vbn_y, VBN_X - 0.15, mirror.x(6) + 0.15)
    c.via("Metal2", "Metal3", VBN_X, vbn_y)
    c.via("Metal1", "Metal2", mirror.x(0), vcn_y, 1, 2)
    hbar(c, vcn_y, mirror.x(0) - 0.15, VCN_X + 0.15)
    c.via("Metal2", "Metal3", VCN_X, vcn_y)

    # N-WELL AND ITS TIE
    tie_y = mirror.top + 1.0
    c.device("ntap1", {"w": f"{TIE[1] - TIE[0]:g}u", "l": "1u"}, TIE[0], tie_y)
    vdda = c.box("Metal1", TIE[0], tie_y + 0.03, TIE[1] + 0.2, tie_y + 0.97)
    strap(c, mirror, "top", gates=mirror.gates[7:], left=mirror.x(7) - 0.08,
          right=mirror.x(8) + 0.08)
    for i in (1, 3, 5, 7, 8):
        vbar(c, mirror.x(i), mirror.top, vdda.bottom + 0.1)

    # START-UP, UPPER HALF
    # xp4 meanders from VDDA at the right end of the lowest row to nkick at the right end
    # of the highest. The gate straps keep off the links at the row ends.
    rows = [Device(c, "pmosHV", 0.4, 25, 1, KICK_X, KICK_Y + i * KICK_PITCH) for i in range(4)]
    for row in rows:
        gate_strap(c, row)
        c.via("Metal1", "Metal2", KICK_GATE_X, row.top + 0.35)
    c.box("pSD", KICK_X - 0.18, rows[0].bottom - 0.4, rows[0].active.right + 0.18,
          rows[-1].top + 0.4)
    first_gate = rows[0].top + 0.35
    last_gate = rows[-1].top + 0.35
    c.box("Metal2", KICK_GATE_X - 0.15, first_gate - 0.1, KICK_GATE_X + 0.15, last_gate + 0.1)
    hbar(c, last_gate, SPINE_X - 0.15, KICK_GATE_X + 0.15, 0.2)
    c.via("Metal1", "Metal2", SPINE_X, last_gate)
    vbar(c, rows[0].x(1), vdda.top - 0.1, rows[0].top)
    for i, side in ((0, 0), (1, 1), (2, 0)):
        vbar(c, rows[i].x(side), rows[i].bottom, rows[i + 1].top)
    end = rows[-1].strips[1]
    c.box("Metal1", end.left, end.bottom, KICK_TRUNK_X + 0.15, end.top)
    drop(c, "Metal1", "Metal3", KICK_TRUNK_X, end.center().y)
    c.box("Metal3", KICK_TRUNK_X - 0.15, kick_y - 0.1, KICK_TRUNK_X + 0.15, end.center().y + 0.1)

    top_edge = rows[-1].top + 1.6
    c.box("NWell", MIRROR_X - 0.62, MIRROR_Y - 0.62, mirror.active.right + 0.62, top_edge - 0.3)

    # OUTPUT TRUNKS
    vbn = c.box("Metal3", VBN_X - 0.3, vbn_low, VBN_X + 0.3, top_edge)
    vcn = c.box("Metal3", VCN_X - 0.3, vcn_low, VCN_X + 0.3, top_edge)

    # SUPPLY LANDINGS
    landings = {"VDDA": (LANDING_X, vdda.center().y), "VSS": (LANDING_X, vss.center().y)}
    for x, y in landings.values():
        c.via("Metal1", "Metal2", x, y, 2, 2)
        c.via("Metal2", "Metal3", x, y, 2, 2)
        c.box("Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # THICK OXIDE
    # Kept off the rppd bars.
    c.box("ThickGateOx", 0.6, RAIL_Y - 0.3, 39.2, top_edge)

    # PORTS
    c.port("VBN", "Metal3", vbn.left, top_edge - 0.6, vbn.right, top_edge)
    c.port("VCN", "Metal3", vcn.left, top_edge - 0.6, vcn.right, top_edge)
    for name, (x, y) in landings.items():
        c.port(name, "Metal3", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    return c.cell
