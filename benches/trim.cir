Trim DAC transfer over all 64 codes at the buffer output
.include spice/bias.spice
.include spice/cgm_bias.spice
.include spice/col_buffer.spice
.include spice/trim_dac.spice

.include benches/buffer_bias.inc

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

* FOLLOWER
vin in 0 1.2
rin in inp 1k
chold inp 0 1p
xbuf inp out out lda ldb vbn vcn vdda 0 col_buffer
cbus out 0 2p

.control
set num_threads=1
save out vddl
op
let supply = v(vddl)
set logic = $&supply
setplot const

* Each output is carried as its deviation from 1.2 V in uV, because a value passed
* through a shell variable keeps only six digits.
let outs = vector(64)
let code = 0

while code < 64
  let bit = 0
  while bit < 6
    let level = $logic*(floor(code/2^bit) - 2*floor(code/2^(bit + 1)))
    alter vb$&bit dc = $&level
    let bit = bit + 1
  end
  op
  let output = 1e6*(v(out) - 1.2)
  set result = $&output
  setplot const
  if abs($result) > 50000
    echo "error: output $result uV off 1.2 V at code $&code"
    quit 1
  end
  let outs[$&code] = $result
  let code = code + 1
end

let steps = outs[1,63] - outs[0,62]
let span_up = (outs[63] - outs[32])/1000
let span_down = (outs[32] - outs[0])/1000
let min_step = vecmin(steps)/1000
let lsb = (outs[63] - outs[0])/63000
let offset = outs[32]/1000
echo "span_up_mv = $&span_up"
echo "span_down_mv = $&span_down"
echo "min_step_mv = $&min_step"
echo "lsb_mv = $&lsb"
echo "offset_code32_mv = $&offset"
.endc
.end
