Column buffer alone, loop phase margin as a unity-gain follower into 2 pF
.include spice/cgm_bias.spice
.include spice/col_buffer.spice

* SUPPLY AND BIAS
vdda vdda 0 {vdd}
xcgm vbn vcn vdda 0 cgm_bias

* DAC AT CODE 32
* Unit sinks of the trim DAC stand in for it. They mirror its 5 uA reference into 56 units,
* and 32 units sink from LDA and 31 from LDB.
iref vdda ngate 5u
xdiode ngate ngate 0 0 sg13_hv_nmos w=1.4u l=84u m=56 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xsinka lda ngate 0 0 sg13_hv_nmos w=1.4u l=84u m=32 as=0.476p ad=0.476p ps=3.48u pd=3.48u
xsinkb ldb ngate 0 0 sg13_hv_nmos w=1.4u l=84u m=31 as=0.476p ad=0.476p ps=3.48u pd=3.48u

* BUFFER
vin in 0 1.2
rin in inp 1k
chold inp 0 1p
xbuf inp inn out lda ldb vbn vcn vdda 0 col_buffer
cbus out 0 2p

* LOOP BREAK
* Ideal test elements: the inductor closes the loop at DC and opens it at AC, and the
* capacitor injects the test signal into INN.
lbreak out inn 1g
cinject inject inn 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
save out inn
set worst = 1000

* The magnitude falls through unity once, so the count of points above it locates the
* crossing. Frequency and phase are interpolated on a log scale between its neighbours.
foreach level 1.2 2.45
  alter vin dc = $level
  ac dec 40 1 1g
  let loop = -v(out)/v(inn)
  let loopdb = db(loop)
  let loopphase = cph(loop)*180/pi
  let above = loopdb gt 0
  let count = mean(above)*length(above)
  if count < 1
    echo "error: loop gain below unity at $level V"
    quit 1
  end
  if count > length(above) - 1
    echo "error: no unity crossing at $level V"
    quit 1
  end
  let lo = count - 1
  let hi = count
  let share = loopdb[$&lo]/(loopdb[$&lo] - loopdb[$&hi])
  let logf = log10(real(frequency[$&lo])) + share*(log10(real(frequency[$&hi])) - log10(real(frequency[$&lo])))
  let crossing = 10^logf
  let phase = loopphase[$&lo] + share*(loopphase[$&hi] - loopphase[$&lo])
  let margin = 180 + phase
  let lowgain = loopdb[0]
  if $&margin < $worst
    set worst = $&margin
    set worstugf = $&crossing
    set worstgain = $&lowgain
  end
end

let ugf_mhz = $worstugf/1e6
echo "phase_margin_deg = $worst"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_gain_db = $worstgain"
.endc
.end
