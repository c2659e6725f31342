.include spice/ctia.spice
.include spice/melca_channel.spice
.include benches/logic_drive.inc

* VDDL ramps over 10 us from zero and VDDA follows at 50 us. VREF with the detector common, and
* IBIAS, start their own 10 us ramps at t_vref and t_ibias, which each deck sets.
.param ramp=10u
.param t_vdda=50u
.param t_up={t_vdda+ramp}
.param t_release={t_up+0.2u}
.param t_clock={ramp}
.param t_stop={t_up+6u}

* SUPPLIES FROM ZERO
VDDL vddl 0 PWL(0 0 {ramp} {vddl})
VDDA vdda 0 PWL(0 0 {t_vdda} 0 {t_up} {vdd})

* The bias current comes from a generator on a supply of its own, so it can lead VDDA.
VBIASSUP biassup 0 3.3
IBIAS biassup ibias PWL(0 0 {t_ibias} 0 {t_ibias+ramp} 10u)

* REFERENCE AND DETECTOR
VREFS vref_src 0 PWL(0 0 {t_vref} 0 {t_vref+ramp} 1.2)
RVREF vref_src vref 50        ; array reference driver
RDCOM vref_src dcom 50        ; detector common through its own feed
CDET det dcom 1p              ; detector model
RDET det dcom 1G              ; detector model

* CLOCK AND CONTROL
VCLKS clk_src 0 PULSE(0 {vddl} {t_clock} 2n 2n 48n 100n)
RCLK clk_src clk 100
VRSTS rstn_src 0 PWL(0 0 {t_release} 0 {t_release+2n} {vddl})
RRSTN rstn_src rstn 1k
VSDI sdi 0 0
VSHIFT shift 0 0
VLOAD load 0 0

* LOGIC AND CHANNEL
XLOGIC clk rstn sdi shift load rst smp t0 t1 t2 t3 t4 t5 sdo vddl 0 melca_logic_drive
XDUT vdda vddl 0 det vref ibias rst smp t0 t1 t2 t3 t4 t5 out melca_channel
CBUS out 0 2p

* Every node starts at zero (uic), so no bias gets an initial condition.
.tran 10n {t_stop} uic
.save v(vdda) v(vref) v(det) v(out) v(ibias)
.save v(xdut.ctia_out) v(xdut.hold)
.save v(xdut.xctia.xota.fl) v(xdut.xctia.xota.fr) v(xdut.xctia.xota.tail)
.save v(xdut.xrst.a) v(xdut.xrst.b) v(xdut.xsmp.a) v(xdut.xsmp.b)

.control
run

* LARGEST EXCESS OVER VDDA BEFORE VDDA IS UP
* CTIA_OUT, TAIL, HOLD, OUT and the level-shifter nodes A and B of both phase drivers each
* reach a p+ drain in an n-well on VDDA, which is forward-biased where the node rises above
* VDDA. The input pair's drains sit in their own well on TAIL. DET, VREF and IBIAS reach only
* gates and n+ drains, and are printed alone.
let vdda_final = v(vdda)[length(v(vdda)) - 1]
let t_up = vecmin(time + 1e3*(v(vdda) lt 0.9999*vdda_final))
let before = time lt t_up
let junction_v = -10
foreach node det vref ibias xdut.ctia_out xdut.xctia.xota.tail xdut.hold out
  let over = vecmax((v($node) - v(vdda))*before - 10*(1 - before))
  echo "over VDDA, $node: $&over V"
end
foreach node xdut.ctia_out xdut.xctia.xota.tail xdut.hold out xdut.xrst.a xdut.xrst.b xdut.xsmp.a xdut.xsmp.b
  let over = vecmax((v($node) - v(vdda))*before - 10*(1 - before))
  if over > junction_v
    let junction_v = over
    set junction_node = $node
  end
end
let pair_left_v = vecmax(v(xdut.xctia.xota.fl) - v(xdut.xctia.xota.tail))
let pair_right_v = vecmax(v(xdut.xctia.xota.fr) - v(xdut.xctia.xota.tail))
let pair_forward_v = pair_left_v
if pair_right_v > pair_left_v
  let pair_forward_v = pair_right_v
end
echo "vdda_junction_v = $&junction_v"
echo "pair_drain_over_well_v = $&pair_forward_v"
echo "highest p+ drain over VDDA: $junction_node"

* LAST EXCURSION OUT OF A 5 MV BAND ROUND THE FINAL DARK LEVEL, FROM THE END OF THE VDDA RAMP
let dark_level = v(out)[length(v(out)) - 1]
let outside = abs(v(out) - dark_level) gt 5m
let last_outside = vecmax(outside * time)
let settle = 1e6 * (last_outside - t_up)
let settle_us = (settle + abs(settle))/2
echo "settle_us = $&settle_us"
echo "dark_level_v = $&dark_level"
.endc
