.subckt ctia DET VREF OUT RST RSTB IB VDDA VSS
XOTA  DET  VREF OUT  IB   VDDA VSS  ctia_ota
XNET  DET  OUT  RST  RSTB VSS       ctia_network
.ends ctia

* The loop bench breaks the loop between these two halves, so keep every device of
* the CTIA in one of them.

.subckt ctia_ota DET VREF OUT IB VDDA VSS
* Junction areas follow the kit's own estimate: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u)
* for one finger, and shared inner drains for an even number of fingers.

* BIAS REFERENCE
* The 10 uA drawn out of IB runs through a Sooch cascode reference, and IB itself is the
* cascode gate line. RP leaves about 0.13 V across every lower PMOS, which keeps the
* output range up to 2.7 V at ss, 3.0 V and 85 C.
XMR   RA   VBP  VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   ; 10 uA, twice the top-branch current
XMRC  VBP  IB   RA   VDDA sg13_hv_pmos w=60u l=0.5u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u   ; cascode density, 10 uA
XRP   VBP  IB   VSS  rppd w=1u l=65u                                                            ; 17k, sets Vsd of the lower PMOS

* sink gate, 5 uA into a 1/5 replica of the degenerated sink
XMB1  B1   VBP  VDDA VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u     ; half width, 5 uA
XMB1C VBN  IB   B1   VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XNR   VBN  VBN  SN   VSS  sg13_hv_nmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u         ; 1/5 of the sink
XRN   SN   VSS  VSS  rppd w=1u l=346u                                                           ; 90k, 5 x RS

* NMOS cascode gate, folding nodes held at 5 uA x RC = 0.8 V
XMB2  B2   VBP  VDDA VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XMB2C VBNC IB   B2   VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XNCR  VBNC VBNC SC   VSS  sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u      ; same density as the cascodes
XRC   SC   VSS  VSS  rppd w=0.5u l=310u                                                         ; 160k, tracks the sink drop

* TAIL
XMT   TC   VBP  VDDA VDDA sg13_hv_pmos w=60u l=0.5u ng=6 m=4 as=14.4p ad=11.4p ps=82.88u pd=62.28u  ; 40 uA
XMTC  TAIL IB   TC   VDDA sg13_hv_pmos w=60u l=0.5u ng=6 m=4 as=14.4p ad=11.4p ps=82.88u pd=62.28u

* INPUT PAIR
* Two instances a side for the common-centroid layout (A B B A). The pair sits in its
* own n-well tied to TAIL, which keeps the common-mode range clear of the body effect.
XMPLA FL   VREF TAIL TAIL sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u    ; W/L 400 a side for gm 0.4 mS at 20 uA
XMPRA FR   DET  TAIL TAIL sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMPRB FR   DET  TAIL TAIL sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u
XMPLB FL   VREF TAIL TAIL sg13_hv_pmos w=100u l=0.5u ng=10 as=22p ad=19p ps=124.4u pd=103.8u

* FOLDING SINKS
XN1   FL   VBN  SL   VSS  sg13_hv_nmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u      ; 25 uA, long for matching
XN2   FR   VBN  SR   VSS  sg13_hv_nmos w=30u l=2u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XRS1  SL   VSS  VSS  rppd w=1u l=69.4u                                                          ; 18k, 0.45 V drop keeps the sink noise low
XRS2  SR   VSS  VSS  rppd w=1u l=69.4u

* NMOS CASCODES
XN3   GL   VBNC FL   VSS  sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u      ; 5 uA, density of XNCR
XN4   OUT  VBNC FR   VSS  sg13_hv_nmos w=12u l=0.6u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* PMOS MIRROR LOAD
XM5   PL   GL   VDDA VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u   ; 5 uA at the reference density, Vdsat 0.14 V at 85 C
XM6   PR   GL   VDDA VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XM7   GL   IB   PL   VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
XM8   OUT  IB   PR   VDDA sg13_hv_pmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
.ends ctia_ota

.subckt ctia_network DET OUT RST RSTB VSS

* INTEGRATION CAPACITOR
XCI   DET  OUT  cap_cmim w=11.49u l=11.49u                                                     ; 200 fF

* RESET SWITCH
* An NMOS switch with a dummy on DET, not a TG. At 1.2 V the PMOS half of a TG would be
* nearly off, so its charge would not cancel that of the NMOS.
XNSW  OUT  RST  DET  VSS  sg13_hv_nmos w=4u l=0.6u as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; 0.8k, pole well above the reset loop
XNSD  DET  RSTB DET  VSS  sg13_hv_nmos w=2.1u l=0.6u as=0.714p ad=0.714p ps=4.88u pd=4.88u    ; nulls the pedestal, slightly over half

* RESET LOAD
* RG delays the load switch by about 5 ns, so the reset switch opens while OUT still
* carries the load. Its charge then splits against a stiff OUT and the pedestal holds
* within 0.1 mV from 0 to 85 C (1.6 mV when both switches open together).
XRG   RST  RLG  VSS  rppd w=0.5u l=194u                                                        ; 100k
XNRL  OUT  RLG  RL   VSS  sg13_hv_nmos w=16u l=0.6u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  ; wide, its gate is the delay capacitor

* The load only band-limits the reset noise and needs no linearity, so it is an hv NMOS
* gate rather than MIM. RL rests near VREF, which keeps the channel inverted (4.1 fF/um2
* at 1.2 V, 3.9 at ss).
XCL1  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u  ; 2 pF each, 12 pF in all
XCL2  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u
XCL3  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u
XCL4  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u
XCL5  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u
XCL6  VSS  RL   VSS  VSS  sg13_hv_nmos w=32u l=15u ng=2 as=8.16p ad=5.44p ps=66.72u pd=33.36u
.ends ctia_network
