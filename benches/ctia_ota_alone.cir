CTIA OTA alone, open-loop DC gain at OUT of 1.2, 1.825 and 2.45 V
.include spice/bias.spice
.include spice/ctia.spice

.param vshift=0.625

* SUPPLY AND BIAS
* IB comes from the channel's bias block, mirrored from the 10 uA master current.
vdda vdda 0 {vdd}
ibias vdda ibias 10u
xbias ibias ib ibdac vdda 0 bias
xdacdiode ibdac ibdac 0 0 sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; stands in for the DAC's reference diode

* REFERENCE AND DETECTOR
vrefs vrefsrc 0 1.2
rvref vrefsrc vref 50
rdcom vrefsrc dcom 50
cdet det dcom 1p
rdet det dcom 1G

* OTA
* OUT carries the 2 pF hold capacitor through the sample switch and its wire in the last
* clocks of integration. Cint is left off, because it would close the loop at 100 Hz.
xota det vref out ib vdda 0 ctia_ota
cload out 0 2.2p

* LOOP BREAK
* Ideal test elements: the inductor closes the loop at DC only and sets OUT at DET plus
* VSHIFT, and the current probe drives DET at 100 Hz, well below the output pole.
lbreak out shift 1t
vshift shift det {vshift}
iprobe 0 det dc 0 ac 1

.nodeset v(det)=1.2 v(out)=1.8

.control
set num_threads=1
save out det vref
let gain = vector(3)
let level = vector(3)

* OUT AT 1.2, 1.825 AND 2.45 V
foreach step 0 1 2
  alterparam vshift = $step*0.625
  reset
  op
  let level[$step] = v(out)
  ac lin 1 100 100
  let gain[$step] = db(mag(v(out)/(v(det) - v(vref))))
end

* The row takes the worst of the three levels.
let dc_gain_low_db = gain[0]
let dc_gain_mid_db = gain[1]
let dc_gain_high_db = gain[2]
let dc_gain_db = vecmin(gain)
let out_mid_v = level[1]
echo "dc_gain_db = $&dc_gain_db"
echo "dc_gain_low_db = $&dc_gain_low_db"
echo "dc_gain_mid_db = $&dc_gain_mid_db"
echo "dc_gain_high_db = $&dc_gain_high_db"
echo "out_mid_v = $&out_mid_v"
.endc
.end
