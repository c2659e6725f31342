Sample-and-hold alone, pedestal at the bottom and the top of the signal range
.include spice/phase_driver.spice
.include spice/sample_hold.spice

* The pedestal is a charge of a few fC on 2.2 pF, well under the default charge tolerance
* of 10 fC, so the tolerances are tightened.
.option reltol=1e-5 chgtol=1e-17

* Two copies run side by side, one at each end of the range, each with its own phase
* driver. Both drivers take the same logic edge, so the two pedestals are read at one time.

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* SAMPLE PHASE
* SMP starts high, so HOLD equals IN at the operating point, and falls at 100 ns.
vsmp smplogic 0 pwl(0 {vddl} 100n {vddl} 101n 0)
rsmplow smplogic smpinlow 1k
rsmphigh smplogic smpinhigh 1k
xdrivelow smpinlow smplow smpblow vdda vddl 0 phase_driver
xdrivehigh smpinhigh smphigh smpbhigh vdda vddl 0 phase_driver

* SIGNAL
* The CTIA output is modelled by 1 kOhm and the 0.2 pF that Cint in series with the DET
* capacitance puts on CTIA_OUT. Without that capacitance the dummy's share of the channel
* charge splits unlike the main switch's, and the pedestal reads 1.8 mV high at tt.
vlow sourcelow 0 1.2
vhigh sourcehigh 0 2.45
rlow sourcelow inlow 1k
rhigh sourcehigh inhigh 1k
cctialow inlow 0 0.2p
cctiahigh inhigh 0 0.2p

* SAMPLE-AND-HOLD
* 0.2 pF is the estimated input capacitance of the column buffer on HOLD.
xshlow inlow holdlow smplow smpblow vdda 0 sample_hold
xshhigh inhigh holdhigh smphigh smpbhigh vdda 0 sample_hold
cbufferlow holdlow 0 0.2p
cbufferhigh holdhigh 0 0.2p

.control
set num_threads=1
save inlow holdlow inhigh holdhigh
tran 0.05n 300n 0 0.1n

* Read 200 ns after the falling edge, when IN has recovered from the kick.
meas tran hold_low_v find v(holdlow) at=300n
meas tran in_low_v find v(inlow) at=300n
meas tran hold_high_v find v(holdhigh) at=300n
meas tran in_high_v find v(inhigh) at=300n
let pedestal_low_mv = 1000*(hold_low_v - in_low_v)
let pedestal_high_mv = 1000*(hold_high_v - in_high_v)
let pedestal_change_mv = pedestal_high_mv - pedestal_low_mv
echo "pedestal_low_mv = $&pedestal_low_mv"
echo "pedestal_high_mv = $&pedestal_high_mv"
echo "pedestal_change_mv = $&pedestal_change_mv"
.endc
.end
