MELCA start-up with IBIAS up with VDDL, VREF and VDDA 50 us late
.param t_vref=50u
.param t_ibias=0
.include benches/supply_order_rig.inc
.end
