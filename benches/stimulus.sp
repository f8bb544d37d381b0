* SUPPLY
vsupply vdd 0 {vdd}

* STORED CODE, real edges through 1 kOhm
vcode6 code6_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/64) - 2*floor(code/128))})
rcode6 code6_src code6 1k
vcode5 code5_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/32) - 2*floor(code/64))})
rcode5 code5_src code5 1k
vcode4 code4_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/16) - 2*floor(code/32))})
rcode4 code4_src code4 1k
vcode3 code3_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/8) - 2*floor(code/16))})
rcode3 code3_src code3 1k
vcode2 code2_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/4) - 2*floor(code/8))})
rcode2 code2_src code2 1k
vcode1 code1_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/2) - 2*floor(code/4))})
rcode1 code1_src code1 1k
vcode0 code0_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/1) - 2*floor(code/2))})
rcode0 code0_src code0 1k
