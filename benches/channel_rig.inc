.include benches/detector.inc

* CLOCK AND CONTROL, THROUGH THEIR SOURCE IMPEDANCE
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
CBUS out 0 2p                 ; column bus
