* CODE 32
rb5 vddl b5 1k
rb4 b4 0 1k
rb3 b3 0 1k
rb2 b2 0 1k
rb1 b1 0 1k
rb0 b0 0 1k
xdac lda ldb b0 b1 b2 b3 b4 b5 iref vdda vddl 0 trim_dac
