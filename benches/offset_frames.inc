* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u

.include benches/detector.inc

* SHORT DARK FRAMES
* Two frames of 5 reset and 10 integration clocks at 10 MHz, SMP over the last 8.
* The reading is taken 0.4 us into the hold of the second frame. SMP is also high for
* the first 0.2 us of reset, so that the operating point finds HOLD on a DC path.
VRSTS rst_src 0 PWL(0 {vddl} 0.5u {vddl} 0.502u 0 1.6u 0 1.602u {vddl} 2.1u {vddl} 2.102u 0)
VSMPS smp_src 0 PWL(0 {vddl} 0.2u {vddl} 0.202u 0 0.7u 0 0.702u {vddl} 1.5u {vddl} 1.502u 0
+ 2.3u 0 2.302u {vddl} 3.1u {vddl} 3.102u 0)
RRST rst_src rst_in 1k
RSMP smp_src smp_in 1k
XBRST rst rst_in vddl 0 sg13g2_buf_2
XBSMP smp smp_in vddl 0 sg13g2_buf_2

* TRIM CODE
VB0 b0_in 0 {b0*vddl}
VB1 b1_in 0 {b1*vddl}
VB2 b2_in 0 {b2*vddl}
VB3 b3_in 0 {b3*vddl}
VB4 b4_in 0 {b4*vddl}
VB5 b5_in 0 {b5*vddl}
XBT0 t0 b0_in vddl 0 sg13g2_buf_1
XBT1 t1 b1_in vddl 0 sg13g2_buf_1
XBT2 t2 b2_in vddl 0 sg13g2_buf_1
XBT3 t3 b3_in vddl 0 sg13g2_buf_1
XBT4 t4 b4_in vddl 0 sg13g2_buf_1
XBT5 t5 b5_in vddl 0 sg13g2_buf_1

* CHANNEL
XDUT vdda vddl 0 det vref ibias rst smp t0 t1 t2 t3 t4 t5 out melca_channel
CBUS out 0 2p                 ; column bus

.tran 10n 3.5u
.save v(out) v(vref)
