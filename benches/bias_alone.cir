Bias block alone, output currents into the CTIA diode and the DAC reference
.include spice/bias.spice

* SUPPLY AND MASTER CURRENT
* The master current comes from an external reference with 100 MOhm of output resistance
* and 1 pF of pad and wire.
vdda vdda 0 {vdd}
iref vdda ibias 10u
rref vdda ibias 100meg
cref ibias 0 1p

xbias ibias ibctia ibdac vdda 0 bias

* CTIA LOAD
* The CTIA's own PMOS bias diode, as in benches/buffer_bias.inc.
vctia ctiasense ibctia 0
xctiaload ctiasense ctiasense vdda vdda sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* DAC REFERENCE LOAD
* The trim DAC's reference: 187 kOhm to the gate of 16 unit diodes.
vdac ibdac dacsense 0
xrc dacsense ngate 0 rppd w=0.5u l=360u
xd ngate ngate 0 0 sg13_hv_nmos w=1.4u l=84u m=16 as=0.476p ad=0.476p ps=3.48u pd=3.48u

.control
set num_threads=1
save ibias ibctia ibdac ngate vctia#branch vdac#branch
op
let ib_ctia_ua = 1e6*i(vctia)
let ib_dac_ua = 1e6*i(vdac)
let dac_ratio = i(vdac)/1e-5
let ibias_v = v(ibias)
let ib_dac_v = v(ibdac)
print ib_ctia_ua ib_dac_ua dac_ratio ibias_v ib_dac_v
.endc
.end
