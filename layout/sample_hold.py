from layout.core import Canvas, Mos, drop, ptap, strap

# PLACEMENT (lower-left corner of each active area, um)
SWITCH_X = 17.0     # XN1 over XP1
DUMMY_X = 19.5      # XN2 over XP2
NMOS_Y = 3.0
PMOS_Y = 8.5
HOLD_BAR_Y = 7.35   # Metal1 between the rows
CH = (1.74, 1.1)

# TRUNKS (Metal3, x in um)
SMP_X = 15.5
IN_X = 17.15
HOLD_X = 21.7
SMPB_X = 24.5
BOTTOM = 0.7


def trunk(c, x, y1, y2):
    return c.box("Metal3", x - 0.15, y1, x + 0.15, y2)


def draw(layout):
    c = Canvas(layout, "sample_hold")

    # SUBSTRATE TIE
    vss = ptap(c, 15.0, 1.5, 23.0, 2.0)

    # SWITCH AND DUMMY
    xn1 = Mos(c, "nmosHV", 4, 0.6, 1, SWITCH_X, NMOS_Y)
    xn2 = Mos(c, "nmosHV", 2, 0.6, 1, DUMMY_X, NMOS_Y)
    xp1 = Mos(c, "pmosHV", 8, 0.5, 1, SWITCH_X, PMOS_Y)
    xp2 = Mos(c, "pmosHV", 4, 0.5, 1, DUMMY_X, PMOS_Y)

    # N-WELL AND ITS TIE
    # The tie sits 0.62 um inside the well on every side (NW.e1 in thick oxide), which the
    # ntap1 PCell alone does not give.
    tie_y = xp1.top + 1.0
    c.device("ntap1", {"w": "5u", "l": "1u"}, 16.5, tie_y)
    vdda = c.box("Metal1", 16.5, tie_y + 0.05, 21.5, tie_y + 0.95)
    c.box("NWell", 15.85, PMOS_Y - 0.65, 22.15, tie_y + 1.65)

    # IN AND HOLD
    c.box("Metal1", xn1.strips[0].left, xn1.top, xn1.strips[0].right, xp1.bottom)
    hold = c.box("Metal1", xp1.strips[1].left, HOLD_BAR_Y - 0.15, HOLD_X + 0.15, HOLD_BAR_Y + 0.15)
    c.box("Metal1", xp1.strips[1].left, xn1.top, xn1.strips[1].right, hold.top)
    for mos in (xn2, xp2):
        for strip in mos.strips:
            c.box("Metal1", strip.left, min(strip.top, hold.bottom), strip.right, max(strip.bottom, hold.top))
    c.box("Metal1", xp1.strips[1].left, hold.bottom, xp1.strips[1].right, xp1.bottom)
    drop(c, "Metal1", "Metal3", IN_X, xn1.top + 0.75)
    in_line = trunk(c, IN_X, BOTTOM, xn1.top + 0.9)

    # SAMPLE PHASES
    # SMP drives XN1 and XP2, SMPB drives XP1 and XN2. XP2 crosses to the SMP trunk on Metal2
    # over XP1.
    smp_low = strap(c, xn1, "bottom", left=SMP_X - 0.15)
    smpb_low = strap(c, xn2, "bottom", right=SMPB_X + 0.15)
    smpb_high = strap(c, xp1, "top", right=SMPB_X + 0.15)
    smp_high = strap(c, xp2, "top")
    for x, bar in ((SMP_X, smp_low), (SMPB_X, smpb_low), (SMPB_X, smpb_high)):
        drop(c, "Metal1", "Metal3", x, bar.center().y)
    smp_y = smp_high.center().y
    c.via("Metal1", "Metal2", smp_high.center().x, smp_y)
    c.box("Metal2", SMP_X - 0.15, smp_y - 0.15, smp_high.center().x + 0.15, smp_y + 0.15)
    c.via("Metal2", "Metal3", SMP_X, smp_y)
    smp_line = trunk(c, SMP_X, BOTTOM, smp_y + 0.15)
    smpb_line = trunk(c, SMPB_X, BOTTOM, smpb_high.center().y + 0.15)

    # HOLD CAPACITOR
    # Ch covers the switches with its bottom plate on VSS. The top plate leaves upwards on
    # TopMetal1 past the bottom plate to the HOLD stack.
    c.device("cmim", {"w": "36.52u", "l": "36.52u"}, *CH)
    c.via("Metal1", "Metal5", 21.0, vss.center().y, 2, 2)
    plate_top = CH[1] + 36.52 + 0.6
    hold_y = plate_top + 1.1
    drop(c, "Metal1", "Metal3", HOLD_X, HOLD_BAR_Y)
    hold_line = trunk(c, HOLD_X, HOLD_BAR_Y - 0.15, hold_y + 0.15)
    drop(c, "Metal3", "Metal5", HOLD_X, hold_y)
    c.box("Metal5", HOLD_X - 0.4, hold_y - 0.4, HOLD_X + 0.4, hold_y + 0.4)
    c.via("Metal5", "TopMetal1", HOLD_X, hold_y)
    c.box("TopMetal1", HOLD_X - 0.82, plate_top - 1.5, HOLD_X + 0.82, hold_y + 0.82)

    # THICK OXIDE
    c.box("ThickGateOx", 14.6, 1.1, 23.4, tie_y + 1.9)

    # PORTS
    c.port("IN", "Metal3", in_line.left, BOTTOM, in_line.right, BOTTOM + 1.0)
    c.port("HOLD", "Metal3", hold_line.left, hold_y - 2.0, hold_line.right, hold_y - 1.0)
    c.port("SMP", "Metal3", smp_line.left, BOTTOM, smp_line.right, BOTTOM + 1.0)
    c.port("SMPB", "Metal3", smpb_line.left, BOTTOM, smpb_line.right, BOTTOM + 1.0)
    c.port("VDDA", "Metal1", vdda.left, vdda.bottom, vdda.right, vdda.top)
    c.port("VSS", "Metal1", vss.left, vss.bottom, vss.right, vss.top)
    return c.cell
