MELCA start-up with VDDL first, VREF, the detector common and IBIAS up with VDDA
.param t_vref=50u
.param t_ibias=50u
.include benches/supply_order_rig.inc
.end
