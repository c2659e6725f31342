CTIA loop gain in reset and in integration
.include spice/ctia.spice
.include spice/sample_hold.spice

.param rston=0 smpon=0 vshift=0 vac=0 iac=0 gac=0

* The open hold node and the reset load (RST low) have no DC path and stall the
* operating point, so every node gets a 1 TOhm leak.
.option rshunt=1e12

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VREFS vrefs 0 1.2
RREF vrefs vref 100
IREF vdda ibd 10u
XNIB ibd ibd 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNIM ib ibd 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNIM2 ib2 ibd 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PHASES, STATIC FOR AC
VRST rsts 0 {rston*vdd}
RRST rsts rst 1k
VRSTB rstbs 0 {vdd-rston*vdd}
RRSTB rstbs rstb 1k
VSMP smps 0 {smpon*vdd}
RSMP smps smp 1k
VSMPB smpbs 0 {vdd-smpon*vdd}
RSMPB smpbs smpb 1k

* DETECTOR MODEL
IDET det 0 0
CDET det 0 1p
RDET det 0 1G

* CTIA, LOOP OPENED AT THE OTA OUTPUT
XOTA det vref otao ib vdda 0 ctia_ota
XNET det out rst rstb 0 ctia_network

* VT and IT are ideal and serve only as the loop-break instrument (Tian injection).
VT out otao dc 0 ac {vac}
IT 0 out dc 0 ac {iac}

* The integrator has no DC feedback once RST is low. This inductor closes the loop at
* DC only (instrument, open above 1 Hz), and VSHIFT sets the output level at DET = VREF.
LDC out shift 1e12
VSHIFT shift det {vshift}

* SAMPLE-AND-HOLD LOAD
XSH out hold smp smpb vdda 0 sample_hold

* WHOLE CELL FOR THE OTA GAIN
* The gain comes from the ctia cell itself, held at its level by the same DC-only loop.
* IG is an ideal AC probe current into DET, on only in its own run because the two
* circuits share the phase and reference lines.
IDET2 det2 0 0
CDET2 det2 0 1p
RDET2 det2 0 1G
XCTIA det2 vref out2 rst rstb ib2 vdda 0 ctia
LDC2 out2 shift2 1e12
VSHIFT2 shift2 det2 {vshift}
IG 0 det2 dc 0 ac {gac}

* The operating point of the four configurations needs a start near the reset level.
.nodeset v(det)=1.2 v(out)=1.2 v(otao)=1.2 v(det2)=1.2 v(out2)=1.2

.save v(otao) v(out) v(det) i(vt) v(out2) v(det2)

.control
let pm = vector(4)
let ugf = vector(4)
let gain = vector(4)

* CASES
*   0  reset, S&H open
*   1  reset, S&H closed
*   2  integration at 1.2 V, S&H closed
*   3  integration at 2.45 V, S&H closed
foreach case 0 1 2 3
  if $case < 2
    alterparam rston = 1
  else
    alterparam rston = 0
  end
  if $case = 0
    alterparam smpon = 0
  else
    alterparam smpon = 1
  end
  if $case = 3
    alterparam vshift = 1.25
  else
    alterparam vshift = 0
  end

  if $case >= 2
    alterparam vac = 0
    alterparam iac = 0
    alterparam gac = 1
    reset
    ac lin 1 100 100
    let ota = mag(v(out2)/v(det2))
    let gain[$case] = 20*log10(ota)
    alterparam gac = 0
  end

  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 20 100 1g
  set vplot = $curplot
  let tv = -v(otao)/v(out)

  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 20 100 1g
  let ti = i(vt)/(1 - i(vt))
  let tv = {$vplot}.tv
  * Tian's combination of the voltage and current return ratios
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loopdb = db(loop)
  let loopph = 180/pi*cph(loop)

  * first unity-gain crossing, interpolated in log frequency
  let freq = real(frequency)
  let npts = length(loopdb)
  let k = 1
  let fu = -1
  while k < npts
    if loopdb[k] < 0
      if loopdb[k-1] >= 0
        let share = loopdb[k-1]/(loopdb[k-1] - loopdb[k])
        let fu = exp(ln(freq[k-1]) + share*(ln(freq[k]) - ln(freq[k-1])))
        let phu = loopph[k-1] + share*(loopph[k] - loopph[k-1])
        break
      end
    end
    let k = k + 1
  end
  if fu <= 0
    echo "ERROR: no unity-gain crossing in case $case"
    quit 1
  end
  let pm[$case] = 180 + phu
  let ugf[$case] = fu
end

let pmr = vecmin(pm[0,1])
let pmi = vecmin(pm[2,3])
let pmw = vecmin(pm)
let ugfr = vecmax(ugf[0,1])/1e6
let ugfi = vecmax(ugf[2,3])/1e6
let dcg = vecmin(gain[2,3])
echo "phase_margin_deg = $&pmw"
echo "pm_reset_deg = $&pmr"
echo "pm_integrate_deg = $&pmi"
echo "ugf_reset_mhz = $&ugfr"
echo "ugf_integrate_mhz = $&ugfi"
echo "dc_gain_db = $&dcg"
.endc
.end
