* Junctions are estimated for one finger of width W: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt cgm_bias VBN VCN VDDA VSS

* PMOS MIRROR
xp1 nbp nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; long, so the loop is supply-insensitive
xp2 nga nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp3 VBN nbp VDDA VDDA sg13_hv_pmos w=10u l=4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xp5 VCN nbp VDDA VDDA sg13_hv_pmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; half branch for the cascode gate

* BETA MULTIPLIER
xn1 nga nga VSS VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u  ; same current density as the buffer input pair
xn2a nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u  ; K = 4 as four units
xn2b nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xn2c nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xn2d nbp nga nsrc VSS sg13_hv_nmos w=5.4u l=2u as=1.84p ad=1.84p ps=11.48u pd=11.48u
xr1 nsrc VSS VSS rppd w=0.5u l=45u  ; sets gm of the input pair

* BIAS OUTPUT
xn3 VBN VBN VSS VSS sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; unit of the buffer tail and sink
xn6 VCN VCN VSS VSS sg13_hv_nmos w=1u l=6u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; weak diode, leaves the sink about 0.3 V

* START-UP
xp4 nkick VSS VDDA VDDA sg13_hv_pmos w=0.4u l=100u as=0.136p ad=0.136p ps=1.48u pd=1.48u  ; always on, about 0.4 uA
xn4 nkick nga VSS VSS sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; holds the kick low once nga is up
xn5 nbp nkick nga VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends cgm_bias
