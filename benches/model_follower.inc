.include benches/buffer_bias.inc

* CODE
* Test elements only: the bits follow the level of vcode, so one DC sweep walks all 64 codes.
.func bit(c, d) {floor(c/d + 0.5/d) - 2*floor(c/(2*d) + 0.25/d)}
vcode code 0 32
bb0 sb0 0 v = {vddl}*bit(v(code), 1)
bb1 sb1 0 v = {vddl}*bit(v(code), 2)
bb2 sb2 0 v = {vddl}*bit(v(code), 4)
bb3 sb3 0 v = {vddl}*bit(v(code), 8)
bb4 sb4 0 v = {vddl}*bit(v(code), 16)
bb5 sb5 0 v = {vddl}*bit(v(code), 32)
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
chold inp 0 2p
xbuf inp out out lda ldb vbn vcn vdda 0 col_buffer
cbus out 0 2p
