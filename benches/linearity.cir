MELCA channel linearity over 1 to 50 nA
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
* A dark frame first, then 10, 25, 50, 1, 35, 5, 45 and 15 nA, so 1 nA follows 50 nA.
* Steps fall 0.2 us into the reset of a frame.
.param s1={first+1*frame+0.2u} s2={first+2*frame+0.2u} s3={first+3*frame+0.2u}
.param s4={first+4*frame+0.2u} s5={first+5*frame+0.2u} s6={first+6*frame+0.2u}
.param s7={first+7*frame+0.2u} s8={first+8*frame+0.2u}
IDET det dcom PWL(0 0 {s1} 0 {s1+10n} 10n {s2} 10n {s2+10n} 25n {s3} 25n {s3+10n} 50n
+ {s4} 50n {s4+10n} 1n {s5} 1n {s5+10n} 35n {s6} 35n {s6+10n} 5n {s7} 5n {s7+10n} 45n
+ {s8} 45n {s8+10n} 15n)

* The co-simulated logic has no outputs at the operating point, and with RST low there
* the integrator has no DC path. The run starts from zero (uic) as at power-on instead.
.tran 10n 56.2u uic
.save v(out) v(smp) v(vddl)

.control
run
let logic_mid = mean(v(vddl)) / 2
let current = vector(8)
let reading = vector(8)
compose current values 10n 25n 50n 1n 35n 5n 45n 15n

* READ EACH FRAME 1 US INTO THE NEXT HOLD AND IN ITS LAST READ SLOT
* HOLD follows CTIA_OUT through the open switch, so a frame read late in the hold moves. The
* last slot ends 10 ns before SMP rises again.
let late = vector(8)
let frame_index = 0
while frame_index < 8
  let edge = frame_index + 2
  let next_edge = frame_index + 3
  meas tran smp_edge when v(smp)=$&logic_mid fall=$&edge
  meas tran smp_next when v(smp)=$&logic_mid rise=$&next_edge
  let t_read = smp_edge + 1u
  let t_late = smp_next - 10n
  meas tran out_read find v(out) at=$&t_read
  meas tran out_late find v(out) at=$&t_late
  let reading[frame_index] = out_read
  let late[frame_index] = out_late
  unlet smp_edge
  unlet smp_next
  unlet out_read
  unlet out_late
  let frame_index = frame_index + 1
end

* BEST-FIT LINE AT EACH READ
let current_mean = mean(current)
let reading_mean = mean(reading)
let slope = mean((current - current_mean) * (reading - reading_mean)) / mean((current - current_mean) ^ 2)
let residual = reading - reading_mean - slope * (current - current_mean)
let max_dev_early_pct_fs = 100 * vecmax(abs(residual)) / 1.25
let late_mean = mean(late)
let late_slope = mean((current - current_mean) * (late - late_mean)) / mean((current - current_mean) ^ 2)
let late_residual = late - late_mean - late_slope * (current - current_mean)
let max_dev_late_pct_fs = 100 * vecmax(abs(late_residual)) / 1.25
let max_dev_pct_fs = max_dev_early_pct_fs
if max_dev_late_pct_fs > max_dev_early_pct_fs
  let max_dev_pct_fs = max_dev_late_pct_fs
end
let gain_mv_per_na = slope * 1e-6
let hold_shift = late - reading
let hold_shift_max_mv = 1000 * vecmax(abs(hold_shift))
echo "max_dev_pct_fs = $&max_dev_pct_fs"
echo "max_dev_early_pct_fs = $&max_dev_early_pct_fs"
echo "max_dev_late_pct_fs = $&max_dev_late_pct_fs"
echo "gain_mv_per_na = $&gain_mv_per_na"
echo "hold_shift_max_mv = $&hold_shift_max_mv"
.endc
.end
