Column buffer settling after a 1.2 V hold step into 2 pF
.include spice/bias.spice
.include spice/cgm_bias.spice
.include spice/col_buffer.spice
.include spice/trim_dac.spice
.include spice/sample_hold.spice

.include benches/buffer_bias.inc

.include benches/dac_code32.inc

* SAMPLE SWITCH HELD ON
rsmp vdda smp 1k
rsmpb smpb 0 1k

* STEP SOURCE
* The CTIA output is stood in for by 1 kOhm and 5 ns edges, up at 1 us and down at 2 us.
vstep step 0 pwl(0 1.2 1u 1.2 1.005u 2.4 2u 2.4 2.005u 1.2)
rstep step ctia 1k
xsh ctia hold smp smpb vdda 0 sample_hold
xbuf hold out out lda ldb vbn vcn vdda 0 col_buffer
cbus out 0 2p

.control
set num_threads=1
save out
tran 0.1n 3u 0 0.2n
linearize out

* Samples are 0.1 ns apart after linearize, so index 10800 is 80 ns after the rising step.
let rise_final = v(out)[19990]
let fall_final = v(out)[29990]
if abs(rise_final - 2.4) > 0.05 or abs(fall_final - 1.2) > 0.05
  echo "error: output did not reach the step levels"
  quit 1
end
let error_rise = 1000*abs(v(out)[10800] - rise_final)
let error_fall = 1000*abs(v(out)[20800] - fall_final)
let error = max(error_rise, error_fall)

* Slew is taken between 20 % and 80 % of the rising output step.
let window = v(out)[10000,10999]
let low = 1.2 + 0.2*(rise_final - 1.2)
let high = 1.2 + 0.8*(rise_final - 1.2)
let below_low = mean(window lt low)*1000
let below_high = mean(window lt high)*1000
if below_high > 999 or below_low < 1
  echo "error: rising edge not found"
  quit 1
end
let slew = (high - low)/((below_high - below_low)*0.1e-3)

echo "error_mv = $&error"
echo "error_rise_mv = $&error_rise"
echo "error_fall_mv = $&error_fall"
echo "slew_v_per_us = $&slew"
.endc
.end
