* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VDDL vddl 0 {vddl}
IBIAS vdda ibias 10u

* REFERENCE AND DARK DETECTOR
* The shunt is made noiseless here because its term is counted on its own.
VREFS vref 0 dc 1.2 ac 1     ; input source of .noise
CDET det vref 1p              ; detector model
RDET det vref 1G noisy=0      ; detector model

* STATIC PHASES
* .noise is a small-signal analysis, so the phase drivers are replaced by the levels they hold.
VRST rst 0 {rst_on*vdd}
VRSTB rstb 0 {(1-rst_on)*vdd}
VSMP smp 0 {smp_on*vdd}
VSMPB smpb 0 {(1-smp_on)*vdd}
VCODE code5 0 {vddl}          ; code 32
VCODEL code_low 0 0

* SIGNAL PATH
XBIAS ibias ib_ctia ib_dac vdda 0 bias
XCGM vbn vcn vdda 0 cgm_bias
XCTIA det vref ctia_out rst rstb ib_ctia vdda 0 ctia
XSH ctia_out hold smp smpb vdda 0 sample_hold
XBUF hold out out lda ldb vbn vcn vdda 0 col_buffer
XDAC lda ldb code_low code_low code_low code_low code_low code5 ib_dac vdda vddl 0 trim_dac
CBUS out 0 2p                 ; column bus
CW_DET det 0 10f              ; estimated wire load, as in the channel
CW_CTIA ctia_out 0 15f        ; estimated wire load, as in the channel
CW_HOLD hold 0 10f            ; estimated wire load, as in the channel

* OPERATING POINT OF THE INTEGRATION STATE
* With RST low nothing sets the CTIA output at DC. 1 TOhm across Cint gives it an
* operating point, and being noiseless with its pole under 1 Hz it changes no term.
RDC det ctia_out 1T noisy=0
