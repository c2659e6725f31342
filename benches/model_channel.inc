.include benches/channel_rig.inc

.param t_clock=50n
.param t_release=200n
.param frame=5.6u first=0.45u

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u
