Constant-gm cell alone, start-up from a 10 us supply ramp into the column buffer's bias units
.include spice/cgm_bias.spice

.param ramp=10u
.param t_stop=40u

* SUPPLY FROM ZERO
vdda vdda 0 pwl(0 0 {ramp} {vdd})

xcgm vbn vcn vdda 0 cgm_bias

* TAIL
* The 15 tail units of the buffer under its input pair, with one unit on its own
* ammeter. The pair's gates sit at VREF.
vref vrefsrc 0 1.2
rref vrefsrc pairgate 1k
xpair vdda pairgate ntail 0 sg13_hv_nmos w=20u l=2u m=4 as=6.8p ad=6.8p ps=40.68u pd=40.68u
xtail ntail vbn 0 0 sg13_hv_nmos w=4u l=1u m=14 as=1.36p ad=1.36p ps=8.68u pd=8.68u
vunit ntail unitsense 0
xunit unitsense vbn 0 0 sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SINK
* The 43 sink units behind their 150 kOhm gate filter, under the VCN cascodes. The second
* stage's PMOS stands as a diode on OUT.
xrf vbn nfilter 0 rppd w=0.5u l=290u
xmf1 0 nfilter 0 0 sg13_hv_nmos w=15u l=15u as=5.1p ad=5.1p ps=30.68u pd=30.68u
xmf2 0 vcn 0 0 sg13_hv_nmos w=20u l=20u as=6.8p ad=6.8p ps=40.68u pd=40.68u
xsink nsink nfilter 0 0 sg13_hv_nmos w=4u l=1u m=43 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcascode out vcn nsink 0 sg13_hv_nmos w=4u l=0.6u m=43 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xstage out out vdda vdda sg13_hv_pmos w=80u l=0.5u ng=8 as=17p ad=17p ps=103.4u pd=103.4u

* Every node starts at zero (uic), so the cell must leave its zero-current state by itself.
.tran 10n {t_stop} uic

.control
set num_threads=1
save vbn vcn nfilter vunit#branch
run

* LAST EXCURSION OUT OF A 1 % BAND ROUND THE FINAL VBN, FROM THE START OF THE RAMP
* The cell comes up during the ramp, near 2 V of VDDA, so the time is counted from zero.
meas tran vbn_final find v(vbn) at=40u
meas tran vcn_final find v(vcn) at=40u
meas tran unit_final find i(vunit) at=40u
let outside = abs(v(vbn) - vbn_final) gt 0.01*vbn_final
let last_outside = vecmax(outside * time)
let settle_us = 1e6*last_outside
let unit_ua = 1e6*unit_final
echo "settle_us = $&settle_us"
echo "unit_ua = $&unit_ua"
echo "vbn_v = $&vbn_final"
echo "vcn_v = $&vcn_final"
.endc
.end
