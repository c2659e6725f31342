Phase driver alone, edge skew and undershoot into the sample-and-hold gates
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/phase_driver.spice
.include spice/sample_hold.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* LOGIC DRIVE
* Four edges from a kit buffer, as the logic drives RST and SMP in the channel. IN starts
* high, so the S&H is closed and HOLD has a DC path at the operating point.
vlogic logic 0 pwl(0 {vddl} 20n {vddl} 20.2n 0 70n 0 70.2n {vddl} 120n {vddl} 120.2n 0 170n 0 170.2n {vddl})
xbuffer in logic vddl 0 sg13g2_buf_2
cwirein in 0 10f              ; estimated wire, logic to the driver

xdut in out outb vdda vddl 0 phase_driver

* LOAD
* The sample-and-hold's gates, its input at 1.2 V through the CTIA's output impedance,
* and an estimated wire on each phase line.
vsignal signal 0 1.2
rsignal signal shin 1k
cshin shin 0 0.2p
xload shin hold out outb vdda 0 sample_hold
chold hold 0 0.2p             ; column buffer input
cwireout out 0 20f
cwireoutb outb 0 20f

.control
set num_threads=1
save vdda vddl in out outb xdut.a xdut.b xdut.inb xdut.ind xdut.s xdut.p xdut.q
tran 0.01n 220n 0 0.02n

* SKEW AT MID-SWING
* Both rising and both falling edges of IN, OUT against OUTB.
let half = mean(v(vdda)) / 2
meas tran out_rise1 when v(out)=$&half rise=1
meas tran outb_fall1 when v(outb)=$&half fall=1
meas tran out_fall1 when v(out)=$&half fall=1
meas tran outb_rise1 when v(outb)=$&half rise=1
meas tran out_rise2 when v(out)=$&half rise=2
meas tran outb_fall2 when v(outb)=$&half fall=2
meas tran out_fall2 when v(out)=$&half fall=2
meas tran outb_rise2 when v(outb)=$&half rise=2
let skew_a = abs(out_rise1 - outb_fall1)
let skew_b = abs(out_fall1 - outb_rise1)
let skew_c = abs(out_rise2 - outb_fall2)
let skew_d = abs(out_fall2 - outb_rise2)
let skew_ab = (skew_a + skew_b + abs(skew_a - skew_b)) / 2
let skew_cd = (skew_c + skew_d + abs(skew_c - skew_d)) / 2
let skew_ns = 1e9 * (skew_ab + skew_cd + abs(skew_ab - skew_cd)) / 2
echo "skew_ns = $&skew_ns"

* DELAY AND EDGES
let logic_half = mean(v(vddl)) / 2
meas tran in_rise1 when v(in)=$&logic_half rise=1
meas tran in_fall1 when v(in)=$&logic_half fall=1
let delay_rise_ns = 1e9 * (out_rise1 - in_rise1)
let delay_fall_ns = 1e9 * (out_fall1 - in_fall1)
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
let low10 = 0.1 * mean(v(vdda))
let high90 = 0.9 * mean(v(vdda))
meas tran out_r10 when v(out)=$&low10 rise=1
meas tran out_r90 when v(out)=$&high90 rise=1
meas tran out_f90 when v(out)=$&high90 fall=1
meas tran out_f10 when v(out)=$&low10 fall=1
let out_rise_ns = 1e9 * (out_r90 - out_r10)
let out_fall_ns = 1e9 * (out_f10 - out_f90)
echo "out_rise_ns = $&out_rise_ns"
echo "out_fall_ns = $&out_fall_ns"

* UNDERSHOOT BELOW VSS
* The operating point is left out, then the lowest level of every node of the driver.
meas tran low_a min v(xdut.a) from=10n to=220n
meas tran low_b min v(xdut.b) from=10n to=220n
meas tran low_inb min v(xdut.inb) from=10n to=220n
meas tran low_ind min v(xdut.ind) from=10n to=220n
meas tran low_s min v(xdut.s) from=10n to=220n
meas tran low_p min v(xdut.p) from=10n to=220n
meas tran low_q min v(xdut.q) from=10n to=220n
meas tran low_out min v(out) from=10n to=220n
meas tran low_outb min v(outb) from=10n to=220n
let low_ab = (low_a + low_b - abs(low_a - low_b)) / 2
let low_sp = (low_s + low_p - abs(low_s - low_p)) / 2
let low_q_inb = (low_q + low_inb - abs(low_q - low_inb)) / 2
let low_outs = (low_out + low_outb - abs(low_out - low_outb)) / 2
let low_first = (low_ab + low_sp - abs(low_ab - low_sp)) / 2
let low_second = (low_q_inb + low_outs - abs(low_q_inb - low_outs)) / 2
let undershoot_v = (low_first + low_second - abs(low_first - low_second)) / 2
echo "undershoot_v = $&undershoot_v"
.endc
.end
