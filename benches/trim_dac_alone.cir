Trim DAC alone, load currents over all 64 codes with LDA and LDB held at the buffer's level
.include spice/trim_dac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* REFERENCE
* The bias cell's sourcing mirror, seven units into one: 10 uA gives 1.43 uA into IREF.
ibias pd 0 10u
xp0 pd pd vdda vdda sg13_hv_pmos w=1u l=4u m=7 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp1 iref pd vdda vdda sg13_hv_pmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOAD NODES
* The buffer's mirror holds both load nodes near 2.45 V at the top of the input range.
vlda slda 0 2.45
vldb sldb 0 2.45
rlda slda lda 1k
rldb sldb ldb 1k

* CODE
vb0 sb0 0 0
vb1 sb1 0 0
vb2 sb2 0 0
vb3 sb3 0 0
vb4 sb4 0 0
vb5 sb5 0 0
rb0 sb0 b0 1k
rb1 sb1 b1 1k
rb2 sb2 b2 1k
rb3 sb3 b3 1k
rb4 sb4 b4 1k
rb5 sb5 b5 1k
xdac lda ldb b0 b1 b2 b3 b4 b5 iref vdda vddl 0 trim_dac

.control
set num_threads=1
save vlda#branch vldb#branch vddl
op
let supply = v(vddl)
set logic = $&supply
setplot const

* Currents sunk from each load node, in nA
let sunk_a = vector(64)
let sunk_b = vector(64)
let code = 0

while code < 64
  let bit = 0
  while bit < 6
    let level = $logic*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let a = -1e9*i(vlda)
  let b = -1e9*i(vldb)
  set result_a = $&a
  set result_b = $&b
  setplot const
  let sunk_a[$&code] = $result_a
  let sunk_b[$&code] = $result_b
  let code = code + 1
end

let steps_a = sunk_a[1,63] - sunk_a[0,62]
let steps_b = sunk_b[0,62] - sunk_b[1,63]
let lsb_a = (sunk_a[63] - sunk_a[0])/63
let lsb_b = (sunk_b[0] - sunk_b[63])/63
let lsb = (lsb_a + lsb_b)/2
let min_step = vecmin(steps_a)
if vecmin(steps_b) < min_step
  let min_step = vecmin(steps_b)
end
let total = mean(sunk_a + sunk_b)
echo "lsb_na = $&lsb"
echo "lsb_a_na = $&lsb_a"
echo "lsb_b_na = $&lsb_b"
echo "min_step_na = $&min_step"
echo "total_na = $&total"
.endc
.end
