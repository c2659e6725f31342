MELCA channel start-up with VDDA first and VDDL late
.include spice/ctia.spice
.include spice/melca_channel.spice
.include benches/logic_drive.inc
.include benches/channel_rig.inc

* VDDA ramps over 10 us from zero. VDDL stays at zero until 50 us, then ramps over 10 us.
* The logic reset is held until VDDL is up, as the logic cannot run before it.
.param ramp=10u
.param t_vddl=50u
.param t_up={t_vddl+ramp}
.param t_release={t_up+0.2u}

* The bench clock starts once VDDL is up, as the logic that takes it has no supply before.
* A clock through the 50 us of VDDA alone moved no lv node and made the run four times longer.
.param t_clock={t_up}
.param t_stop={t_up+8u}

* SUPPLIES FROM ZERO
VDDA vdda 0 PWL(0 0 {ramp} {vdd})
VDDL vddl 0 PWL(0 0 {t_vddl} 0 {t_up} {vddl})
IBIAS vdda ibias PWL(0 0 {ramp} 10u)

* DETECTOR CURRENT
IDET det dcom 0

* Every node starts at zero (uic), so no bias gets an initial condition.
.tran 10n {t_stop} uic

* Every node of the DAC that an sg13_lv device terminal sits on, besides VDDL and VSS.
.save v(out) v(vddl)
.save v(xdut.xdac.ns0) v(xdut.xdac.ns1) v(xdut.xdac.ns2) v(xdut.xdac.ns3) v(xdut.xdac.ns4) v(xdut.xdac.ns5)
.save v(xdut.xdac.nda0) v(xdut.xdac.nda1) v(xdut.xdac.nda2) v(xdut.xdac.nda3) v(xdut.xdac.nda4) v(xdut.xdac.nda5)
.save v(xdut.xdac.ndb0) v(xdut.xdac.ndb1) v(xdut.xdac.ndb2) v(xdut.xdac.ndb3) v(xdut.xdac.ndb4) v(xdut.xdac.ndb5)
.save v(xdut.xdac.nb0) v(xdut.xdac.nb1) v(xdut.xdac.nb2) v(xdut.xdac.nb3) v(xdut.xdac.nb4) v(xdut.xdac.nb5)

.control
run

* VDDL counts as up from 90 % of its final level, and as off below 0.1 V.
let vddl_final = v(vddl)[length(v(vddl)) - 1]
let up = v(vddl) ge 0.9*vddl_final
let off = v(vddl) lt 0.1

* HIGHEST LV NODE, ALSO WHILE VDDL IS OFF, AND THE LARGEST EXCESS OVER VDDL + 0.1 V WHILE IT IS UP
* Once VDDL is up the inverter outputs nb sit at VDDL, so lv_peak_v is then VDDL itself, and
* lv_peak_vddl_off_v keeps the margin of the nodes that VDDA alone can lift.
let lv_peak_v = -1
let lv_peak_vddl_off_v = -1
let lv_over_vddl_v = -10
foreach kind ns nda ndb nb
  foreach bit 0 1 2 3 4 5
    let node = v(xdut.xdac.$kind$bit)
    let peak = vecmax(node)
    let peak_off = vecmax(node*off - 10*(1 - off))
    let over = vecmax((node - v(vddl) - 0.1)*up - 10*(1 - up))
    if peak > lv_peak_v
      let lv_peak_v = peak
      set peak_node = $kind$bit
    end
    if peak_off > lv_peak_vddl_off_v
      let lv_peak_vddl_off_v = peak_off
      set peak_off_node = $kind$bit
    end
    if over > lv_over_vddl_v
      let lv_over_vddl_v = over
      set over_node = $kind$bit
    end
  end
end
echo "lv_peak_v = $&lv_peak_v"
echo "lv_peak_vddl_off_v = $&lv_peak_vddl_off_v"
echo "lv_over_vddl_v = $&lv_over_vddl_v"
let lv_vddl_margin_v = -lv_over_vddl_v
echo "lv_vddl_margin_v = $&lv_vddl_margin_v"
echo "highest lv nodes: $peak_node overall, $peak_off_node with VDDL off, $over_node over VDDL"

* LAST EXCURSION OUT OF A 5 MV BAND ROUND THE FINAL DARK LEVEL, FROM THE END OF THE VDDL RAMP
let dark_level = v(out)[length(v(out)) - 1]
let t_up = vecmin(time + (v(vddl) lt 0.9999*vddl_final))
let outside = abs(v(out) - dark_level) gt 5m
let last_outside = vecmax(outside * time)
let settle = 1e6 * (last_outside - t_up)
* An output that never leaves the band after VDDL is up has settled at once.
let settle_us = (settle + abs(settle))/2
echo "settle_us = $&settle_us"
echo "dark_level_v = $&dark_level"
.endc
.end
