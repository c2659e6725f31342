from layout.core import Canvas, Mos, drop, ptap, shapes, strap

# LOAD CAPACITORS
# Two columns of three XCL devices, turned so the gate fingers run across. Caps in one
# column overlap on their end diffusion, which is VSS on both.
LEFT_TAP = 0.75             # substrate tie columns, 0.5 um wide, 0.45 um from the caps
LEFT_COLUMN_X = 17.7        # right edge of the left column's active area
RIGHT_COLUMN_X = 34.4
RIGHT_TAP = 34.85
CAP_BOTTOM = 0.8
CAP_PITCH = 30.76           # 31.06 um of active less the shared 0.3 um strip
CAPS_PER_COLUMN = 3

# GATE DELAY RESISTOR
# Four straight rppd bars in series stand for XRG (w=0.5u l=194u). Each bar adds two heads
# of 70 Ohm, so the bars are 0.4 % shorter than 194 um in sum to keep 99.8 kOhm end to end.
DELAY_BARS = 4
DELAY_BAR_LENGTH = 48.3
DELAY_BAR_PITCH = 0.7
DELAY_LEFT = 36.1
DELAY_BOTTOM = 1.3

# SWITCHES (lower-left corner of each active area, um)
LOAD_SWITCH = (36.3, 52.0)      # XNRL
RESET_SWITCH = (38.0, 62.5)     # XNSW
RESET_DUMMY = (36.2, 64.4)      # XNSD

# TRUNKS AND CONTACT POINTS
RST_X = 36.35       # Metal3
RSTB_X = 36.84      # Metal3
OUT_X = 39.13       # Metal4
DET = (37.8, 63.7)  # stack up to the top plate
RL_Y = 58.5         # Metal2 bus from XNRL to the gate strap
OUT_Y = 55.0        # Metal4 from XNRL and Cint to the trunk
CINT = (22.9, 54.0)


def draw(layout):
    c = Canvas(layout, "ctia_network")

    # RESET LOAD
    params = {"w": "32u", "l": "15u", "ng": "2"}
    strips = []
    for column_x in (LEFT_COLUMN_X, RIGHT_COLUMN_X):
        for row in range(CAPS_PER_COLUMN):
            cap = c.device("nmosHV", params, column_x, CAP_BOTTOM + row * CAP_PITCH, rotation=90)
            strips += [box for box in shapes(c, cap, "Metal1") if box.width() > 1]
    caps_top = CAP_BOTTOM + (CAPS_PER_COLUMN - 1) * CAP_PITCH + 31.06
    for x in (LEFT_TAP, RIGHT_TAP):
        ptap(c, x, CAP_BOTTOM, x + 0.5, caps_top)
    for box in strips:
        if box.right < LEFT_COLUMN_X + 1:
            c.box("Metal1", LEFT_TAP + 0.25, box.bottom, box.left, box.top)
        else:
            c.box("Metal1", box.right, box.bottom, RIGHT_TAP + 0.25, box.top)
    for y in (1.0, caps_top - 0.2):
        for x in (LEFT_TAP + 0.25, RIGHT_TAP + 0.25):
            c.via("Metal1", "Metal2", x, y)
        c.box("Metal2", LEFT_TAP + 0.1, y - 0.15, RIGHT_TAP + 0.4, y + 0.15)

    # Gate strap between the columns
    strap_left = LEFT_COLUMN_X + 0.18
    c.box("GatPoly", strap_left, CAP_BOTTOM, strap_left + 0.34, caps_top)
    y = CAP_BOTTOM + 0.1
    while y + 0.16 < caps_top - 0.1:
        c.box("Cont", strap_left + 0.09, y, strap_left + 0.25, y + 0.16)
        y += 0.36
    rl_x = strap_left + 0.17
    c.box("Metal1", strap_left + 0.04, CAP_BOTTOM, strap_left + 0.30, caps_top)

    # DELAY RESISTOR
    heads = []
    for i in range(DELAY_BARS):
        params = {"w": "0.5u", "l": f"{DELAY_BAR_LENGTH:g}u", "b": "0"}
        bar = c.device("rppd", params, DELAY_LEFT + i * DELAY_BAR_PITCH, DELAY_BOTTOM)
        heads.append(sorted(shapes(c, bar, "Metal1"), key=lambda box: box.bottom))
    for i in range(DELAY_BARS - 1):
        end = 0 if i % 2 == 0 else 1
        left, right = heads[i][end], heads[i + 1][end]
        c.box("Metal1", left.left, left.bottom, right.right, left.top)
    rst_head = heads[0][1]
    rlg_head = heads[-1][1]

    # LOAD SWITCH
    load = Mos(c, "nmosHV", 16, 0.6, 2, *LOAD_SWITCH)
    rlg = strap(c, load, "bottom", right=rlg_head.right)
    c.box("Metal1", rlg_head.left, rlg_head.bottom, rlg_head.right, rlg.top)
    for x in (load.x(0), load.x(2)):
        c.via("Metal1", "Metal2", x, RL_Y, 1, 2)
    c.box("Metal2", rl_x - 0.15, RL_Y - 0.3, load.x(2) + 0.15, RL_Y + 0.3)
    c.via("Metal1", "Metal2", rl_x, RL_Y, 1, 2)
    drop(c, "Metal1", "Metal4", load.x(1), OUT_Y)

    # RESET SWITCH AND DUMMY
    switch = Mos(c, "nmosHV", 4, 0.6, 1, *RESET_SWITCH)
    dummy = Mos(c, "nmosHV", 2.1, 0.6, 1, *RESET_DUMMY)
    rst = strap(c, switch, "bottom", left=RST_X - 0.15)
    rstb = strap(c, dummy, "top")
    det_bar = c.box("Metal1", dummy.strips[0].left, DET[1] - 0.2, switch.strips[0].right, DET[1] + 0.2)
    for strip in dummy.strips:
        c.box("Metal1", strip.left, det_bar.bottom, strip.right, dummy.bottom)
    drop(c, "Metal1", "Metal4", OUT_X, switch.top - 1.0)

    # PHASE LINES
    # RST and RSTB run on Metal3 clear of the DET tab, RST below it and RSTB above.
    drop(c, "Metal1", "Metal3", RST_X, rst_head.center().y)
    drop(c, "Metal1", "Metal3", RST_X, rst.center().y)
    rst_line = c.box("Metal3", RST_X - 0.15, rst_head.center().y - 0.15, RST_X + 0.15, rst.center().y + 0.15)
    rstb_y = rstb.center().y
    drop(c, "Metal1", "Metal3", RSTB_X, rstb_y)
    rstb_line = c.box("Metal3", RSTB_X - 0.15, rstb_y - 0.15, RSTB_X + 0.15, rstb_y + 3.0)

    # INTEGRATION CAPACITOR
    # Cint sits over the right column. Its top plate leaves on TopMetal1 straight to the DET
    # stack beside the switches, and the bottom plate takes OUT through Via4 from Metal4.
    c.device("cmim", {"w": "11.49u", "l": "11.49u"}, *CINT)
    out_run = c.box("Metal4", CINT[0] + 11.2, OUT_Y - 0.15, OUT_X + 0.15, OUT_Y + 0.15)
    c.via("Metal4", "Metal5", CINT[0] + 11.7, OUT_Y)
    out_line = c.box("Metal4", OUT_X - 0.15, OUT_Y - 0.15, OUT_X + 0.15, switch.top - 0.85)
    drop(c, "Metal1", "Metal5", *DET)
    c.box("Metal5", DET[0] - 0.4, DET[1] - 0.4, DET[0] + 0.4, DET[1] + 0.4)
    c.via("Metal5", "TopMetal1", *DET)
    det_tab = c.box("TopMetal1", CINT[0] + 10.6, DET[1] - 0.82, DET[0] + 0.82, DET[1] + 0.82)

    # THICK OXIDE
    # Kept off the delay resistor.
    c.box("ThickGateOx", 0.45, CAP_BOTTOM - 0.3, RIGHT_TAP + 0.8, caps_top + 0.3)
    c.box("ThickGateOx", RIGHT_COLUMN_X + 1.0, LOAD_SWITCH[1] - 1.0, 39.55, dummy.top + 1.0)

    # PORTS
    c.port("DET", "TopMetal1", DET[0] - 1.2, det_tab.bottom, det_tab.right, det_tab.top)
    c.port("OUT", "Metal4", out_line.left, out_run.top + 1.0, out_line.right, out_run.top + 3.0)
    c.port("RST", "Metal3", rst_line.left, rst_line.bottom + 2.0, rst_line.right, rst_line.bottom + 4.0)
    c.port("RSTB", "Metal3", rstb_line.left, rstb_line.top - 2.0, rstb_line.right, rstb_line.top)
    c.port("VSS", "Metal1", LEFT_TAP, CAP_BOTTOM, LEFT_TAP + 0.5, CAP_BOTTOM + 2.0)
    return c.cell
