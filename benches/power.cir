MELCA channel power at 25 nA with a 10 MHz readout
.include spice/ctia.spice
.include spice/melca_channel.spice
.include benches/logic_drive.inc
.include benches/channel_rig.inc

.param t_clock=50n
.param t_release=200n
.param frame=5.6u first=0.45u

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u

* DETECTOR CURRENT
IDET det dcom 25n

* The co-simulated logic has no outputs at the operating point, and with RST low there
* the integrator has no DC path. The run starts from zero (uic) as at power-on instead.
.tran 10n {first+3*frame} uic
.save v(vdda) v(vddl) i(VDDA) i(VDDL)

.control
run

* TWO WHOLE FRAMES AFTER THE FIRST
let frame_start = 0.45u + 5.6u
let frame_end = 0.45u + 3 * 5.6u
meas tran vdda_avg avg v(vdda) from=$&frame_start to=$&frame_end
meas tran vddl_avg avg v(vddl) from=$&frame_start to=$&frame_end
meas tran idda_avg avg i(VDDA) from=$&frame_start to=$&frame_end
meas tran iddl_avg avg i(VDDL) from=$&frame_start to=$&frame_end

* IBIAS is drawn from VDDA, so its power is in the VDDA figure.
let vdda_mw = -1000 * vdda_avg * idda_avg
let vddl_mw = -1000 * vddl_avg * iddl_avg
let channel_mw = vdda_mw + vddl_mw
echo "channel_mw = $&channel_mw"
echo "vdda_mw = $&vdda_mw"
echo "vddl_mw = $&vddl_mw"
.endc
.end
