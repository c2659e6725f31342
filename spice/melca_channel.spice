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

.ends melca_channel
