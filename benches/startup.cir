MELCA channel start-up from a 10 us supply ramp
.include spice/ctia.spice
.include spice/melca_channel.spice
.include benches/logic_drive.inc
.include benches/channel_rig.inc

.param t_clock=50n
.param t_release=10.2u
.param ramp=10u

* SUPPLIES FROM ZERO
VDDA vdda 0 PWL(0 0 {ramp} {vdd})
VDDL vddl 0 PWL(0 0 {ramp} {vddl})
IBIAS vdda ibias PWL(0 0 {ramp} 10u)

* DETECTOR CURRENT
IDET det dcom 0

* Every node starts at zero (uic), so no bias gets an initial condition.
.tran 10n 38u uic
.save v(out)

.control
run

* LAST EXCURSION OUT OF A 5 MV BAND ROUND THE FINAL DARK LEVEL
meas tran dark_level find v(out) at=38u
let outside = abs(v(out) - dark_level) gt 5m
let last_outside = vecmax(outside * time)
let settle_us = 1e6 * (last_outside - 10u)
echo "settle_us = $&settle_us"
echo "dark_level_v = $&dark_level"
.endc
.end
