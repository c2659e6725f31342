* Junctions are estimated for one finger of width W: as = ad = W * 0.34u, ps = pd = 2 * (W + 0.34u).
* Folded devices (ng > 1) share inner diffusions, so as and ad cover ng/2 + 1 strips of width W/ng.

.subckt col_buffer INP INN OUT LDA LDB VBN VCN VDDA VSS

* INPUT PAIR
* Common centroid as A B B A, so each side is two separate halves.
xm1a LDA INP ntail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; gm1 near 280 uS at 30 uA, long for matching
xm1b LDA INP ntail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2a LDB INN ntail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xm2b LDB INN ntail VSS sg13_hv_nmos w=20u l=2u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* MIRROR LOAD
xm3 LDB LDB VDDA VDDA sg13_hv_pmos w=24u l=0.6u ng=4 as=6.12p ad=6.12p ps=38.04u pd=38.04u  ; wide for a low Vsg, short so the mirror doublet sits well above the unity-gain frequency
xm4 LDA LDB VDDA VDDA sg13_hv_pmos w=24u l=0.6u ng=4 as=6.12p ad=6.12p ps=38.04u pd=38.04u

* TAIL AND SINK
xm5 ntail VBN VSS VSS sg13_hv_nmos w=4u l=1u m=15 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 15 units of the cgm output, 56 uA, Vdsat 0.15 V
xm7 nsink nfilter VSS VSS sg13_hv_nmos w=4u l=1u m=43 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 43 units, 160 uA at the low Vds under the cascode

* The cascode keeps the OUT swing off the sink gate. Without it, the Cgd of the sink pulls
* the bias down on a falling step and the sink current collapses for over 100 ns.
xm8 OUT VCN nsink VSS sg13_hv_nmos w=4u l=0.6u m=43 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; one per sink unit

* SINK GATE FILTER
* Every input step kicks VBN through the Cgd of the tail. The sink takes VBN through a
* 300 ns low-pass, so its current holds while the output settles. Both decoupling caps
* are hv NMOS gates, which are inverted at these levels.
xrf VBN nfilter VSS rppd w=0.5u l=290u  ; 150 kOhm
xmf1 VSS nfilter VSS VSS sg13_hv_nmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u  ; about 1 pF
xmf2 VSS VCN VSS VSS sg13_hv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; about 2 pF, holds the cascode gate against OUT steps

* SECOND STAGE
xm6 OUT LDA VDDA VDDA sg13_hv_pmos w=80u l=0.5u ng=8 as=17p ad=17p ps=103.4u pd=103.4u  ; short for gm2, Vsg matched to the load at 160 uA

* COMPENSATION
xrz LDA ncomp VSS rppd w=2u l=31u  ; 4 kOhm, puts the zero under the output pole
xcc ncomp OUT cap_cmim w=27.08u l=27.08u  ; 1.1 pF, bottom plate on OUT
.ends col_buffer
