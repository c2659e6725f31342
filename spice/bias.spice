.subckt bias IBIAS IB_CTIA IB_DAC VDDA VSS
* Junction areas assume one finger with 0.34 um of diffusion beside the gate.

* MASTER DIODE
XN0 IBIAS IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; long L so the mirrors below copy within a percent over their drain swing

* CTIA BIAS
XN1 IB_CTIA IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; 10 uA out of the CTIA's own PMOS diode

* DAC REFERENCE
XN2 PD IBIAS VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 10 uA into the PMOS diode
XP0 PD PD VDDA VDDA sg13_hv_pmos w=1u l=4u m=7 as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; seven units, PMOS diode for the sourcing mirror
XP1 IB_DAC PD VDDA VDDA sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; one unit, 1.43 uA into the DAC's 16 reference units

.ends bias
