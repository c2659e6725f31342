.subckt melca_channel VDDA VDDL VSS DET VREF IBIAS RST SMP TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 OUT

* BIAS
XBIAS IBIAS IB_CTIA IB_DAC VDDA VSS bias
XCGM VBN VCN VDDA VSS cgm_bias

* PHASES
XRST RST RSTH RSTHB VDDA VDDL VSS phase_driver
XSMP SMP SMPH SMPHB VDDA VDDL VSS phase_driver

* SIGNAL PATH
XCTIA DET VREF CTIA_OUT RSTH RSTHB IB_CTIA VDDA VSS ctia
XSH CTIA_OUT HOLD SMPH SMPHB VDDA VSS sample_hold
XBUF HOLD OUT OUT LDA LDB VBN VCN VDDA VSS col_buffer
XDAC LDA LDB TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 IB_DAC VDDA VDDL VSS trim_dac

* WIRE LOADS
CW_DET DET VSS 10f          ; estimated wire load, bump pad to the CTIA input pair
CW_CTIA CTIA_OUT VSS 15f    ; estimated wire load, CTIA to the S&H and the reset load
CW_HOLD HOLD VSS 10f        ; estimated wire load, S&H to the buffer pair
CW_OUT OUT VSS 20f          ; estimated wire load, buffer to the column bus pin
CW_RST RSTH VSS 20f         ; estimated wire load, phase line along the CTIA
CW_RSTB RSTHB VSS 20f       ; estimated wire load
CW_SMP SMPH VSS 15f         ; estimated wire load, phase line to the S&H
CW_SMPB SMPHB VSS 15f       ; estimated wire load
CW_VBN VBN VSS 10f          ; estimated wire load, cgm cell to the buffer
CW_VCN VCN VSS 10f          ; estimated wire load

.ends melca_channel
