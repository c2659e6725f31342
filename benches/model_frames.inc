* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u
XBIAS ibias ib_ctia ib_dac vdda 0 bias
XDACDIODE ib_dac ib_dac 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stands in for the DAC's reference diode

.include benches/detector.inc

* PHASES
* Three frames of 5.6 us as the frame timer makes them: RST for 0.5 us, then 5 us of
* integration with SMP over its last 0.8 us. SMP is also high for the first 0.2 us, so the
* operating point finds HOLD on a DC path.
.param frame=5.6u
VRSTS rst_src 0 PWL(0 {vddl} 0.5u {vddl} 0.502u 0
+ {frame} 0 {frame+2n} {vddl} {frame+0.5u} {vddl} {frame+0.502u} 0
+ {2*frame} 0 {2*frame+2n} {vddl} {2*frame+0.5u} {vddl} {2*frame+0.502u} 0)
VSMPS smp_src 0 PWL(0 {vddl} 0.2u {vddl} 0.202u 0
+ 4.7u 0 4.702u {vddl} 5.5u {vddl} 5.502u 0
+ {frame+4.7u} 0 {frame+4.702u} {vddl} {frame+5.5u} {vddl} {frame+5.502u} 0
+ {2*frame+4.7u} 0 {2*frame+4.702u} {vddl} {2*frame+5.5u} {vddl} {2*frame+5.502u} 0)
RRST rst_src rst_in 1k
RSMP smp_src smp_in 1k
XBRST rst rst_in vddl 0 sg13g2_buf_2
XBSMP smp smp_in vddl 0 sg13g2_buf_2
XDRST rst rsth rsthb vdda vddl 0 phase_driver
XDSMP smp smph smphb vdda vddl 0 phase_driver

* DETECTOR CURRENT
* Dark, bright, dark. The steps fall 0.2 us into a reset.
.param bright=50n
IDET det dcom PWL(0 0 {frame+0.2u} 0 {frame+0.21u} {bright}
+ {2*frame+0.2u} {bright} {2*frame+0.21u} 0)

* CTIA AND SAMPLE-AND-HOLD
* 0.2 pF stands for the input capacitance of the column buffer on HOLD.
XCTIA det vref ctia_out rsth rsthb ib_ctia vdda 0 ctia
XSH ctia_out hold smph smphb vdda 0 sample_hold
CBUFFER hold 0 0.2p

.tran 10n {3*frame+0.4u}
.save v(ctia_out) v(hold) v(rst) v(smp) v(vref) v(vddl)
