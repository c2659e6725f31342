* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u

* REFERENCE AND DARK DETECTOR
* The shunt is made noiseless here because its term is counted on its own.
VREFS vref 0 dc 1.2 ac 1     ; input source of .noise
CDET det vref 1p              ; detector model
RDET det vref 1G noisy=0      ; detector model

* STATIC PHASES AND CODE 32
* .noise is a small-signal analysis, so the phase drivers hold the levels of one state.
VRST rst 0 {rst_on*vddl}
VSMP smp 0 {smp_on*vddl}
VCODE t5 0 {vddl}
VCODEL t_low 0 0

* CHANNEL
XDUT vdda vddl 0 det vref ibias rst smp t_low t_low t_low t_low t_low t5 out melca_channel
CBUS out 0 2p                 ; column bus

* OPERATING POINT OF THE INTEGRATION STATE
* With RST low nothing sets the CTIA output at DC. A noiseless 1 GOhm across Cint gives it
* an operating point near VREF, as the detector's 1 GOhm sets the DC gain to one. Its pole
* at 800 Hz lies far under the 32 kHz where the sample band starts, so it changes no term.
* With 1 TOhm the DC gain was 1000, so a few mV of offset moved the output by volts, and
* the extracted core found no operating point.
RDC det xdut.ctia_out 1G noisy=0

* HOLD WITH THE SAMPLE SWITCH OPEN
* Only the switches' leakage sets HOLD at DC, and it put HOLD at 0.04 V at 0 C and 3.17 V at
* 85 C, with the buffer far from where it reads a frame. A noiseless 1 GOhm to the CTIA output
* holds it at the dark level. Its pole with Ch lies at 80 Hz, far under the sample band.
RHOLD xdut.hold xdut.ctia_out 1G noisy=0
