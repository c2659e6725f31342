CTIA noise on DET in reset
.include spice/ctia.spice
.include spice/sample_hold.spice

* The open hold node has no DC path and stalls the operating point. The 1 TOhm leaks
* add far less noise than the 1 GOhm of the detector.
.option rshunt=1e12

* .noise runs only on Sparse, and the configuration asks for KLU.
.option sparse

* SUPPLIES AND BIAS
VDDA vdda 0 {vdd}
VREF vref 0 dc 1.2 ac 1
IREF vdda ibd 10u
XNIB ibd ibd 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XNIM ib ibd 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* PHASES, RESET ASSERTED AND S&H OPEN
VRST rsts 0 {vdd}
RRST rsts rst 1k
VRSTB rstbs 0 0
RRSTB rstbs rstb 1k
VSMP smps 0 0
RSMP smps smp 1k
VSMPB smpbs 0 {vdd}
RSMPB smpbs smpb 1k

* DETECTOR MODEL
IDET det 0 0
CDET det 0 1p
RDET det 0 1G

XCTIA det vref out rst rstb ib vdda 0 ctia

* SAMPLE-AND-HOLD LOAD
XSH out hold smp smpb vdda 0 sample_hold

.control
noise v(det) vref dec 20 1 10g
setplot noise1

let gma = @n.xctia.xota.xmpra.nsg13_hv_pmos[gm]
let gmb = @n.xctia.xota.xmprb.nsg13_hv_pmos[gm]
let gmc = @n.xctia.xota.xmpla.nsg13_hv_pmos[gm]
let gmd = @n.xctia.xota.xmplb.nsg13_hv_pmos[gm]
let sida = @n.xctia.xota.xmpra.nsg13_hv_pmos[sid]
let sidb = @n.xctia.xota.xmprb.nsg13_hv_pmos[sid]
let sidc = @n.xctia.xota.xmpla.nsg13_hv_pmos[sid]
let sidd = @n.xctia.xota.xmplb.nsg13_hv_pmos[sid]

* Input pair alone: 2kT n/gm a side, with n taken from the model's own thermal
* noise (n = sid / (2kT gm)), so the reference is sid / gm^2 a side.
let gmside = gma + gmb
let pairpsd = (sida + sidb)/(gma + gmb)^2 + (sidc + sidd)/(gmc + gmd)^2

let freq = real(frequency)

* Thermal floor of the input noise from two points above the flicker corner,
* S(f) = a + b/f solved for a.
let s1 = inoise_spectrum[0]
let s2 = inoise_spectrum[0]
let f1 = 0
let f2 = 0
let at100k = -1
let k = 0
let npts = length(freq)
while k < npts
  if freq[k] <= 1e6
    let s1 = inoise_spectrum[k]^2
    let f1 = freq[k]
  end
  if freq[k] <= 2e6
    let s2 = inoise_spectrum[k]^2
    let f2 = freq[k]
  end
  if freq[k] <= 1e5
    let at100k = inoise_spectrum[k]
  end
  let k = k + 1
end
if f2 <= f1
  echo "ERROR: noise sweep does not reach 2 MHz"
  quit 1
end
if at100k < 0
  echo "ERROR: noise sweep does not start below 100 kHz"
  quit 1
end
let thermal = (s1*f1 - s2*f2)/(f1 - f2)

let detnoise = noise2.onoise_total*1e6
let density = at100k*1e9
let factor = thermal/pairpsd
let gmms = gmside*1e3
echo "reset_noise_det_uv = $&detnoise"
echo "ota_input_noise_nv_rthz = $&density"
echo "ota_noise_factor = $&factor"
echo "input_pair_gm_ms = $&gmms"
.endc
.end
