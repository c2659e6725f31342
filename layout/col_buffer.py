from layout.core import Canvas, Mos, drop, ptap, shapes, strap

# Nine straight rppd bars in series stand for xrf (w=0.5u l=290u). Each bar adds two heads
# of 70 Ohm, so the bars are 0.76 % shorter than 290 um in sum to keep 150 kOhm end to end.
FILTER_BARS = 9
FILTER_BAR_LENGTH = 31.98
FILTER_BAR_PITCH = 0.7

# VERTICAL TRUNKS (x, um)
FILTER_X = 1.76     # Metal3, nfilter
LDB_X = 3.7         # Metal3
NSINK_X = 12.0      # Metal3
LDA_X = 11.6        # Metal3
OUT_X = 27.5        # Metal4, up to the bottom plate of Cc
VCN_X = 33.0        # Metal3
VBN_X = 34.3        # Metal3
RZ_X = 36.8         # left edge of Rz
CC_SIDE = 27.08     # Cc, which keeps the column at 2,200 um2 of MIM


# PRIMITIVES

def stub(c, x, y1, y2):
    """Metal1 extension of a strip to a rail."""
    c.box("Metal1", x - 0.08, y1, x + 0.08, y2)


def bus(c, xs, y, reach=(), height=0.6):
    """Metal2 bus over a row of strips, one Via1 pair on each strip, stretched to reach."""
    for x in xs:
        c.via("Metal1", "Metal2", x, y, 1, 2)
    ends = list(xs) + list(reach)
    return c.box("Metal2", min(ends) - 0.15, y - height / 2, max(ends) + 0.15, y + height / 2)


def trunk(c, layer, x, y1, y2, width=0.3):
    return c.box(layer, x - width / 2, y1, x + width / 2, y2)


def draw(layout):
    c = Canvas(layout, "col_buffer")

    # DECOUPLING CAPACITORS
    ptap(c, 1.0, 0.6, 39.0, 1.2)
    cap_vcn = Mos(c, "nmosHV", 20, 20, 1, 1.3, 2.0)                 # xmf2
    cap_filter = Mos(c, "nmosHV", 15, 15, 1, 23.0, 2.0)             # xmf1
    for cap in (cap_vcn, cap_filter):
        for x in cap.sources() + cap.drains():
            stub(c, x, 1.0, cap.active.bottom)
    vcn_bar = strap(c, cap_vcn, "top", right=VCN_X + 0.15)
    filter_bar = strap(c, cap_filter, "top")
    filter_y = filter_bar.center().y
    c.via("Metal1", "Metal2", 24.0, filter_y, 2, 1)
    c.box("Metal2", FILTER_X - 0.16, filter_y - 0.15, 24.35, filter_y + 0.15)
    c.via("Metal2", "Metal3", FILTER_X, filter_y)

    # SINKS AND CASCODES
    # xm7 (m=43) and xm8 (m=43) are three rows of multi-finger PCells with 15, 14 and 14
    # fingers of 4 um each. LVS merges the parallel fingers into one device of each.
    rows = []
    rail = cap_vcn.active.top + 0.75
    for fingers in (15, 14, 14):
        ptap(c, 1.0, rail, 39.0, rail + 0.6)
        y0 = rail + 1.1
        sink = Mos(c, "nmosHV", 4 * fingers, 1, fingers, 1.3, y0)           # xm7
        cascode = Mos(c, "nmosHV", 4 * fingers, 0.6, fingers, 23.7, y0)     # xm8
        for x in sink.sources():
            stub(c, x, rail + 0.3, y0)
        bus(c, sink.drains() + cascode.sources(), y0 + 1.0)
        bus(c, cascode.drains(), y0 + 3.0)
        sink_bar = strap(c, sink, "top", left=FILTER_X - 0.16)
        cascode_bar = strap(c, cascode, "top")
        drop(c, "Metal1", "Metal3", FILTER_X, sink_bar.center().y)
        drop(c, "Metal1", "Metal3", VCN_X, cascode_bar.center().y)
        c.via("Metal2", "Metal3", NSINK_X, y0 + 1.0, 1, 2)
        c.via("Metal2", "Metal4", OUT_X, y0 + 3.0, 2, 2)
        rows.append((y0, sink_bar, cascode_bar))
        rail = y0 + 4.9
    first, last = rows[0], rows[-1]
    drop(c, "Metal1", "Metal3", VCN_X, vcn_bar.center().y)
    vcn = trunk(c, "Metal3", VCN_X, vcn_bar.center().y - 0.15, last[2].center().y + 0.15)
    trunk(c, "Metal3", NSINK_X, first[0] + 0.65, last[0] + 1.35)

    # FILTER RESISTOR
    bars = []
    start = 2.04
    for i in range(FILTER_BARS):
        y = last[1].top + 0.6 + i * FILTER_BAR_PITCH
        params = {"w": "0.5u", "l": f"{FILTER_BAR_LENGTH:g}u", "b": "0"}
        bar = c.device("rppd", params, start + FILTER_BAR_LENGTH, y, rotation=90)
        bars.append(sorted(shapes(c, bar, "Metal1"), key=lambda box: box.left))
    for i in range(FILTER_BARS - 1):
        side = 1 if i % 2 == 0 else 0
        lower, upper = bars[i][side], bars[i + 1][side]
        c.box("Metal1", lower.left, lower.bottom, lower.right, upper.top)
    filter_end = bars[0][0].center()
    vbn_end = bars[-1][1].center()
    drop(c, "Metal1", "Metal3", filter_end.x, filter_end.y)
    trunk(c, "Metal3", FILTER_X, filter_y - 0.15, filter_end.y + 0.15)

    # INPUT PAIR
    # A B B A with a dummy at each end. A dummy has gate, source and drain on VSS, so LVS
    # drops it as shorted.
    rail = bars[-1][0].top + 0.57
    ptap(c, 1.0, rail, 35.7, rail + 0.6)
    y0 = rail + 1.3
    pair = [Mos(c, "nmosHV", 20, 2, 1, 1.3 + i * 3.18, y0) for i in range(6)]
    xm1a, xm2a, xm2b, xm1b = pair[1:5]
    for dummy in (pair[0], pair[5]):
        strap(c, dummy, "top")
        c.box("Metal1", dummy.strips[0].left, rail, dummy.strips[-1].right, dummy.active.top + 0.48)
    # The pair is 20 um tall, and the rail below alone leaves the top of its left end 20.7 um
    # from a substrate tie, where the kit allows 20 um (LU.b). A tie runs up its left side:
    # its pSD keeps 0.18 um from the dummy's active, and the thick oxide encloses it by
    # 0.27 um. Metal1 joins it to the VSS bar below, and pSD to the rail, which would
    # otherwise leave a notch narrower than 0.31 um between the two.
    pair_tie = (0.72, 1.09)
    ptap(c, pair_tie[0], rail + 0.85, pair_tie[1], pair[0].active.top)
    c.box("Metal1", 0.5, rail, pair_tie[1], rail + 0.85)
    c.box("pSD", pair_tie[0] - 0.03, rail - 0.03, pair_tie[1] + 0.03, rail + 0.85)
    inp_bar = strap(c, xm1a, "bottom", right=xm1b.gates[-1].right)
    strap(c, xm1b, "bottom")
    inn_bar = strap(c, xm2a, "top", gates=xm2a.gates + xm2b.gates)

    # TAIL
    tail = [Mos(c, "nmosHV", 32, 1, 8, 21.2, y0)]                     # xm5, 8 of 15 units
    upper_rail = tail[0].active.top + 0.7
    ptap(c, 21.0, upper_rail, 31.6, upper_rail + 0.6)
    tail.append(Mos(c, "nmosHV", 28, 1, 7, 21.2, upper_rail + 1.1))   # xm5, 7 of 15 units
    for mos, below in ((tail[0], rail), (tail[1], upper_rail)):
        for x in mos.sources():
            stub(c, x, below + 0.3, mos.active.bottom)
        bar = strap(c, mos, "top", right=VBN_X + 0.15)
        drop(c, "Metal1", "Metal3", VBN_X, bar.center().y)
    c.box("Metal1", 20.5, rail, 20.7, upper_rail + 0.6)
    c.box("Metal1", 20.5, upper_rail, 21.1, upper_rail + 0.6)
    drop(c, "Metal1", "Metal3", vbn_end.x, vbn_end.y)
    vbn = trunk(c, "Metal3", VBN_X, vbn_end.y - 0.15, tail[1].active.top + 0.45)

    # PAIR AND TAIL BUSES
    bus(c, [xm1a.x(0), xm2a.x(0), xm2b.x(1), xm1b.x(1)] + tail[0].drains(), y0 + 1.05)
    upper_tail = bus(c, tail[1].drains(), tail[1].active.bottom + 1.0)
    c.box("Metal2", 20.35, y0 + 0.75, 20.55, upper_tail.top)
    c.box("Metal2", 20.35, upper_tail.bottom, upper_tail.left, upper_tail.top)
    lda_y = y0 + 15.45
    ldb_y = y0 + 17.45
    bus(c, [xm1a.x(1), xm1b.x(0)], lda_y, reach=[RZ_X + 1.0])
    bus(c, [xm2a.x(1), xm2b.x(0)], ldb_y, reach=[LDB_X])

    # NULLING RESISTOR
    xrz = c.device("rppd", {"w": "2u", "l": "31u", "b": "0"}, RZ_X, y0 + 1.15)
    rz_lda, rz_comp = sorted(shapes(c, xrz, "Metal1"), key=lambda box: box.bottom)
    c.via("Metal1", "Metal2", RZ_X + 1.0, rz_lda.center().y)
    c.box("Metal2", RZ_X + 0.9, rz_lda.center().y - 0.1, RZ_X + 1.1, lda_y)

    # MIRROR AND SECOND STAGE
    yp = y0 + 21.35
    xm3 = Mos(c, "pmosHV", 24, 0.6, 4, 1.6, yp + 4)
    xm4 = Mos(c, "pmosHV", 24, 0.6, 4, 6.5, yp + 4)
    xm6 = Mos(c, "pmosHV", 80, 0.5, 8, 12.0, yp)
    ntap_y = yp + 11
    c.device("ntap1", {"w": "17.26u", "l": "1u"}, 1.84, ntap_y)
    vdda = c.box("Metal1", 1.6, ntap_y + 0.05, 19.3, ntap_y + 0.95)
    c.box("NWell", 0.98, yp - 0.62, 19.96, ntap_y + 1.62)
    for mos in (xm3, xm4, xm6):
        for x in mos.sources():
            stub(c, x, mos.active.top, ntap_y + 0.5)
    mirror_bar = strap(c, xm3, "bottom", gates=xm3.gates + xm4.gates)
    second_bar = strap(c, xm6, "bottom", left=LDA_X - 0.15)
    bus(c, xm3.drains(), yp + 7)
    bus(c, xm4.drains(), yp + 7, reach=[LDA_X])
    out_bus = bus(c, xm6.drains(), yp + 5)

    # LOAD NODES
    lda = trunk(c, "Metal3", LDA_X, lda_y - 0.3, yp + 7.35)
    ldb = trunk(c, "Metal3", LDB_X, ldb_y - 0.3, yp + 7.35)
    for x, y in ((LDA_X, lda_y), (LDB_X, ldb_y)):
        c.via("Metal2", "Metal3", x, y, 1, 2)
        c.via("Metal2", "Metal3", x, yp + 7, 1, 2)
    drop(c, "Metal1", "Metal3", LDA_X, second_bar.center().y)
    drop(c, "Metal1", "Metal3", LDB_X, mirror_bar.center().y)

    # COMPENSATION CAPACITOR
    # Cc lies over the pair and the PMOS rows with its bottom plate (Metal5) on OUT. The top
    # plate leaves to the right on TopMetal1 and comes down to the upper end of Rz.
    mim_y = ntap_y + 0.6 - CC_SIDE
    c.device("cmim", {"w": f"{CC_SIDE:g}u", "l": f"{CC_SIDE:g}u"}, 1.5, mim_y)
    for x in (13.9, 17.4):
        c.via("Metal2", "Metal5", x, out_bus.center().y, 2, 2)
    out = c.box("Metal4", OUT_X - 0.3, first[0] + 2.7, OUT_X + 0.3, mim_y + 0.3)
    c.via("Metal4", "Metal5", OUT_X, mim_y, 2, 2)
    comp_y = rz_comp.center().y
    c.box("Metal1", 31.65, rz_comp.bottom, rz_comp.right, rz_comp.top)
    c.via("Metal1", "Metal5", 32.0, comp_y, 2, 2)
    c.via("Metal5", "TopMetal1", 32.0, comp_y)
    top_plate = mim_y + 26.78
    c.box("TopMetal1", 27.5, top_plate - 1.64, 32.82, top_plate)

    # THICK OXIDE
    # Kept off the rppd bars and Rz.
    c.box("ThickGateOx", 0.45, 0.3, 39.55, bars[0][0].bottom - 0.3)
    c.box("ThickGateOx", 0.45, rail - 0.3, 36.2, ntap_y + 1.5)

    # VSS
    vss = c.box("Metal1", 0.5, 0.6, 0.95, rail + 0.6)
    for y in [0.6, rail] + [row[0] - 1.1 for row in rows]:
        c.box("Metal1", 0.5, y, 1.0, y + 0.6)

    # PORTS
    c.port("INP", "Metal1", inp_bar.left, inp_bar.bottom, inp_bar.right, inp_bar.top)
    c.port("INN", "Metal1", inn_bar.left, inn_bar.bottom, inn_bar.right, inn_bar.top)
    c.port("OUT", "Metal4", out.left, out.bottom, out.right, out.bottom + 2)
    c.port("LDA", "Metal3", lda.left, lda.bottom, lda.right, lda.bottom + 1)
    c.port("LDB", "Metal3", ldb.left, ldb.bottom, ldb.right, ldb.bottom + 1)
    c.port("VBN", "Metal3", vbn.left, vbn.bottom, vbn.right, vbn.bottom + 1)
    c.port("VCN", "Metal3", vcn.left, vcn.bottom, vcn.right, vcn.bottom + 1)
    c.port("VDDA", "Metal1", vdda.left, vdda.bottom, vdda.right, vdda.top)
    c.port("VSS", "Metal1", vss.left, vss.bottom, vss.right, vss.bottom + 2)
    return c.cell
