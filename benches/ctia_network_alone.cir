CTIA network alone, Cint from OUT to DET and the reset load seen at OUT
.include spice/ctia.spice

.param rsthigh=0

* PHASES
vrst rstlevel 0 {rsthigh*vdd}
vrstb rstblevel 0 {(1 - rsthigh)*vdd}
rrst rstlevel rst 1k
rrstb rstblevel rstb 1k

* DET AT VREF
* The current into DET is read through vsense.
vref ref 0 1.2
rref ref sense 50
vsense sense det 0

* OUT DRIVE
vdrive drive 0 dc 1.2 ac 1
rdrive drive outsense 50
vout outsense out 0

xnet det out rst rstb 0 ctia_network

.control
set num_threads=1
save det out i(vsense) i(vout)
let omega = 2*pi*100e3

* RST LOW, CINT
ac lin 1 100k 100k
let cint_ff = -imag(i(vsense)/(v(out) - v(det)))/omega*1e15
echo "cint_ff = $&cint_ff"

* RST HIGH, RESET LOAD
* OUT then also reaches DET through the reset switch, which adds only a real part.
alterparam rsthigh=1
reset
ac lin 1 100k 100k
let reset_load_pf = imag(i(vout)/v(out))/omega*1e12
echo "reset_load_pf = $&reset_load_pf"
.endc
.end
