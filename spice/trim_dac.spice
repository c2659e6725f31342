* Junctions are estimated for one finger of width W: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).

.subckt trim_dac LDA LDB B0 B1 B2 B3 B4 B5 IREF VDDA VDDL VSS
* VDDA reaches no device of the DAC. It stays a port, so the channel keeps one pin list, and
* the layout labels a piece of Metal3 with it.

* REFERENCE
* IREF is also the cascode gate. It sits one resistor drop above the unit gate, so it tracks
* the unit Vgs and stays under 1.5 V, which keeps every lv node below about 1.05 V.
xrc IREF ngate VSS rppd w=0.5u l=360u  ; 187 kOhm, 0.27 V of cascode headroom at 1.43 uA
* The diode is 16 separate units spread through the array, so each takes its own mismatch
* draw and the gradient across the array averages out in the reference as in the bits.
xd0 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; one of 16 units, 1.43 uA / 16 = 89 nA
xd1 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd2 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd3 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd4 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd5 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd6 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd7 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd8 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd9 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd10 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd11 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd12 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd13 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd14 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xd15 ngate ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* COMPLEMENTS
xpi0 nb0 B0 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; minimum inverter, drives a static gate
xni0 nb0 B0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpi1 nb1 B1 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni1 nb1 B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpi2 nb2 B2 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni2 nb2 B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpi3 nb3 B3 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni3 nb3 B3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpi4 nb4 B4 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni4 nb4 B4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u
xpi5 nb5 B5 VDDL VDDL sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xni5 nb5 B5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u

* BITS
* Bit k owns 2^k separate unit sinks, so every unit takes its own mismatch draw. Cascodes and
* switches carry no matching duty and use m. A set bit steers its units to LDA, which raises OUT.

* BIT 0
xca0 LDA IREF nda0 VSS sg13_hv_nmos w=1u l=0.6u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; hv shield, weak inversion at 90 nA per unit
xcb0 LDB IREF ndb0 VSS sg13_hv_nmos w=1u l=0.6u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa0 nda0 B0 ns0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; lv switch, in triode under the cascode
xsb0 ndb0 nb0 ns0 VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu0_0 ns0 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u  ; unit sink, long for a sigma of 0.45 %

* BIT 1
xca1 LDA IREF nda1 VSS sg13_hv_nmos w=1u l=0.6u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb1 LDB IREF ndb1 VSS sg13_hv_nmos w=1u l=0.6u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa1 nda1 B1 ns1 VSS sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb1 ndb1 nb1 ns1 VSS sg13_lv_nmos w=0.5u l=0.13u m=2 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu1_0 ns1 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu1_1 ns1 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* BIT 2
xca2 LDA IREF nda2 VSS sg13_hv_nmos w=1u l=0.6u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb2 LDB IREF ndb2 VSS sg13_hv_nmos w=1u l=0.6u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa2 nda2 B2 ns2 VSS sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb2 ndb2 nb2 ns2 VSS sg13_lv_nmos w=0.5u l=0.13u m=4 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu2_0 ns2 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu2_1 ns2 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu2_2 ns2 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu2_3 ns2 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* BIT 3
xca3 LDA IREF nda3 VSS sg13_hv_nmos w=1u l=0.6u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb3 LDB IREF ndb3 VSS sg13_hv_nmos w=1u l=0.6u m=8 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa3 nda3 B3 ns3 VSS sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb3 ndb3 nb3 ns3 VSS sg13_lv_nmos w=0.5u l=0.13u m=8 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu3_0 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_1 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_2 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_3 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_4 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_5 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_6 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu3_7 ns3 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* BIT 4
xca4 LDA IREF nda4 VSS sg13_hv_nmos w=1u l=0.6u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb4 LDB IREF ndb4 VSS sg13_hv_nmos w=1u l=0.6u m=16 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa4 nda4 B4 ns4 VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb4 ndb4 nb4 ns4 VSS sg13_lv_nmos w=0.5u l=0.13u m=16 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu4_0 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_1 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_2 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_3 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_4 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_5 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_6 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_7 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_8 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_9 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_10 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_11 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_12 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_13 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_14 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu4_15 ns4 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* BIT 5
xca5 LDA IREF nda5 VSS sg13_hv_nmos w=1u l=0.6u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcb5 LDB IREF ndb5 VSS sg13_hv_nmos w=1u l=0.6u m=32 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsa5 nda5 B5 ns5 VSS sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsb5 ndb5 nb5 ns5 VSS sg13_lv_nmos w=0.5u l=0.13u m=32 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xu5_0 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_1 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_2 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_3 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_4 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_5 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_6 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_7 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_8 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_9 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_10 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_11 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_12 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_13 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_14 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_15 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_16 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_17 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_18 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_19 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_20 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_21 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_22 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_23 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_24 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_25 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_26 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_27 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_28 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_29 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_30 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u
xu5_31 ns5 ngate VSS VSS sg13_hv_nmos w=1.4u l=84u as=0.476p ad=0.476p ps=3.48u pd=3.48u

* CLAMPS
* Each ns floats while ngate rises without VDDL, and the long unit's drain charge lifted it
* to 3 V on a VDDA ramp. The clamp conducts once ns is about 0.45 V above ngate, and in
* operation ns sits 0.2 V below ngate, so it stays off and the bit currents keep their value.
xcl0 VSS ngate ns0 ngate sg13_hv_pmos w=2u l=0.5u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds ns0 under 1.1 V at ss, 0 C on a 10 us VDDA ramp
xcl1 VSS ngate ns1 ngate sg13_hv_pmos w=2u l=0.5u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; one per unit, as the charge to clear grows with the units
xcl2 VSS ngate ns2 ngate sg13_hv_pmos w=2u l=0.5u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl3 VSS ngate ns3 ngate sg13_hv_pmos w=2u l=0.5u m=8 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl4 VSS ngate ns4 ngate sg13_hv_pmos w=2u l=0.5u m=16 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcl5 VSS ngate ns5 ngate sg13_hv_pmos w=2u l=0.5u m=32 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends trim_dac
