* SUPPLIES AND BIAS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
ibias vdda ibias 10u
xbias ibias ibctia iref vdda 0 bias
xctiaload ibctia ibctia vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; stands in for the CTIA bias diode
xcgm vbn vcn vdda 0 cgm_bias
