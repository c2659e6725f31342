* SUPPLY AND BIAS
* IB comes from the channel's bias block, mirrored from the 10 uA master current.
vdda vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias ib ibdac vdda 0 bias
xdacdiode ibdac ibdac 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stands in for the DAC's reference diode

* REFERENCE
vrefs vref 0 1.2

* OTA
* The 2.2 pF stands for the hold capacitor and its wire at the end of integration.
xota det vref out ib vdda 0 ctia_ota
cload out 0 2.2p

* LOOP BREAK
* Test elements only: the inductor closes the loop at DC and holds OUT at DET + vshift, so a
* sweep of vshift walks OUT over its range and DET reads the input that holds it there. At
* 100 kHz the loop is open and iprobe reads the OTA's own capacitance on DET.
.param vshift=0.6
lbreak out shift 1t
vshift shift det {vshift}
iprobe 0 det dc 0 ac 1

.nodeset v(det)=1.2 v(out)=1.8
