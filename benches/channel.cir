MELCA channel: dark, 50 nA and dark frames with its logic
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
* Dark, dark, 50 nA, dark. The first frame lies within the channel's start-up from zero
* (about 5 us), so the second frame is the dark reference.
* Steps fall 0.2 us into the reset of a frame, so each frame integrates one current.
IDET det dcom PWL(0 0 {first+2*frame+0.2u} 0 {first+2*frame+0.21u} 50n
+ {first+3*frame+0.2u} 50n {first+3*frame+0.21u} 0)

* The co-simulated logic has no outputs at the operating point, and with RST low there
* the integrator has no DC path. The run starts from zero (uic) as at power-on instead.
.tran 10n 24.2u uic
.save v(out) v(smp) v(vref) v(vddl) v(det)

.control
run

* READ EACH FRAME 1 US INTO THE NEXT HOLD
let logic_mid = mean(v(vddl)) / 2
meas tran smp_fall1 when v(smp)=$&logic_mid fall=2
meas tran smp_fall2 when v(smp)=$&logic_mid fall=3
meas tran smp_fall3 when v(smp)=$&logic_mid fall=4
let t_read1 = smp_fall1 + 1u
let t_read2 = smp_fall2 + 1u
let t_read3 = smp_fall3 + 1u
meas tran dark_first find v(out) at=$&t_read1
meas tran lit find v(out) at=$&t_read2
meas tran dark_second find v(out) at=$&t_read3
meas tran vref_read find v(vref) at=$&t_read1

* LAST READ SLOT OF THE FIRST TWO HOLDS
* HOLD follows CTIA_OUT through the open switch, so a frame read late in its hold moves. The
* last slot ends 10 ns before SMP rises again.
meas tran smp_rise2 when v(smp)=$&logic_mid rise=3
meas tran smp_rise3 when v(smp)=$&logic_mid rise=4
let t_late1 = smp_rise2 - 10n
let t_late2 = smp_rise3 - 10n
meas tran dark_late find v(out) at=$&t_late1
meas tran lit_late find v(out) at=$&t_late2
let fullscale_late_v = lit_late - dark_late
let lit_hold_shift_mv = 1000 * (lit_late - lit)
let dark_hold_shift_mv = 1000 * (dark_late - dark_first)
echo "fullscale_late_v = $&fullscale_late_v"
echo "lit_hold_shift_mv = $&lit_hold_shift_mv"
echo "dark_hold_shift_mv = $&dark_hold_shift_mv"

* DET EXCURSION
* Ch still holds the last frame when SMP rises, and the charge it shares pulls DET off VREF
* until the CTIA recovers. The pair must stay in its input range there.
meas tran det_low min v(det) from=$&t_read1 to=$&t_read3
meas tran det_high max v(det) from=$&t_read1 to=$&t_read3
let det_low_mv = 1000 * (det_low - vref_read)
let det_high_mv = 1000 * (det_high - vref_read)
echo "det_low_mv = $&det_low_mv"
echo "det_high_mv = $&det_high_mv"

let fullscale_v = lit - dark_first
let memory_mv = 1000 * (dark_second - dark_first)
let dark_offset_mv = 1000 * (dark_first - vref_read)
echo "fullscale_v = $&fullscale_v"
echo "memory_mv = $&memory_mv"
echo "dark_offset_mv = $&dark_offset_mv"
.endc
.end
