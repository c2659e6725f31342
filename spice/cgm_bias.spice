* Junctions are estimated for one finger of width W: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt cgm_bias VBN VCN VDDA VSS

* PMOS MIRROR
xp1 nbp nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; long, for a loop current that ignores VDDA
xp2 nga nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp3 VBN nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp5 VCN nbp VDDA VDDA sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; half branch, only sets a cascode gate

* BETA MULTIPLIER
* xn1 runs at the current density of the buffer input pair, so the pair's gm follows 1 / R.
xn1 nga nga VSS VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u  ; 4 uA, density of one 20/2 pair half at 15 uA
xn2a nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u  ; K = 4 as four units
xn2b nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xn2c nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xn2d nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xr1 nsrc VSS VSS rppd w=0.5u l=45u  ; 24 kOhm, sets gm1 to 280 uS

* OUTPUTS
xn3 VBN VBN VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; unit of the buffer tail and sink
xn6 VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak diode, leaves 0.3 V across the sink

* START-UP
* xp4 is always on. With no loop current nga is low, nkick rises and xn5 feeds nga from nbp.
* Once nga is up, xn4 pulls nkick to ground and xn5 is off.
* xp4 is one 0.4/100 um device drawn as four 25 um fingers in series, one row each.
xp4a nk1 VSS VDDA VDDA sg13_hv_pmos w=0.4u l=25u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; about 0.4 uA through all four
xp4b nk2 VSS nk1 VDDA sg13_hv_pmos w=0.4u l=25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp4c nk3 VSS nk2 VDDA sg13_hv_pmos w=0.4u l=25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xp4d nkick VSS nk3 VDDA sg13_hv_pmos w=0.4u l=25u as=0.136p ad=0.136p ps=1.48u pd=1.48u
xn4 nkick nga VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; sinks xp4 with nkick near 0 V
xn5 nbp nkick nga VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; L over 0.6 um, its gate swings to VDDA
.ends cgm_bias
