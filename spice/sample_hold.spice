.subckt sample_hold IN HOLD SMP SMPB VDDA VSS
* Every gate here swings the whole VDDA, so L is 0.6 um (NMOS) and 0.5 um (PMOS).
* Junction areas assume one finger with 0.34 um of diffusion beside the gate.

* SAMPLE SWITCH
XN1 IN SMP HOLD VSS sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u     ; about 1 kOhm at 1.2 V in, Ron*Ch well under the 26 ns recovery
XP1 IN SMPB HOLD VDDA sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; carries the top of the range where the NMOS runs out of overdrive

* HALF-SIZE DUMMY
* Source and drain both sit on HOLD and the gates take the inverse phase, so the dummy
* takes back the half of the channel charge that the main switch dumps on HOLD.
XN2 HOLD SMPB HOLD VSS sg13_hv_nmos w=2u l=0.6u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; half of XN1
XP2 HOLD SMP HOLD VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u   ; half of XP1

* HOLD CAPACITOR
XCH HOLD VSS cap_cmim w=36.52u l=36.52u   ; 2.0 pF, sampling kT/C and the OTA noise at the sample both fall with it

.ends sample_hold
