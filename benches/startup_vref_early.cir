MELCA start-up with VREF, the detector common and IBIAS up with VDDL, VDDA 50 us late
.param t_vref=0
.param t_ibias=0
.include benches/supply_order_rig.inc
.end
