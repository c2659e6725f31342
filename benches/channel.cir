MELCA channel: dark, 50 nA and dark frames with its logic
.include spice/melca_channel.spice
.include benches/logic_drive.inc
.include benches/channel_rig.inc

.param t_release=200n
.param frame=5.6u first=0.45u

VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u

* DETECTOR CURRENT
* Steps fall 0.2 us into the reset of a frame, so each frame integrates one current.
IDET det dcom PWL(0 0 {first+frame+0.2u} 0 {first+frame+0.21u} 50n
+ {first+2*frame+0.2u} 50n {first+2*frame+0.21u} 0)

* The co-simulated logic has no outputs at the operating point, and with RST low there
* the integrator has no DC path. The run starts from zero (uic) as at power-on instead.
.tran 10n 18.6u uic
.save v(out) v(smp) v(vref) v(vddl)

.control
run

* READ EACH FRAME 1 US INTO THE NEXT HOLD
let logic_mid = mean(v(vddl)) / 2
meas tran smp_fall0 when v(smp)=$&logic_mid fall=1
meas tran smp_fall1 when v(smp)=$&logic_mid fall=2
meas tran smp_fall2 when v(smp)=$&logic_mid fall=3
let t_read0 = smp_fall0 + 1u
let t_read1 = smp_fall1 + 1u
let t_read2 = smp_fall2 + 1u
meas tran dark_first find v(out) at=$&t_read0
meas tran lit find v(out) at=$&t_read1
meas tran dark_second find v(out) at=$&t_read2
meas tran vref_read find v(vref) at=$&t_read0

let fullscale_v = lit - dark_first
let memory_mv = 1000 * (dark_second - dark_first)
let dark_offset_mv = 1000 * (dark_first - vref_read)
echo "fullscale_v = $&fullscale_v"
echo "memory_mv = $&memory_mv"
echo "dark_offset_mv = $&dark_offset_mv"
.endc
.end
