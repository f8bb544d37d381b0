dunring ring: whole circuit from enable at mid code, figures by benches/ringmeas.py
.include ../cells/dunring.sp

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT, 1 uA behind 100 MOhm and 1 pF
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p

* ENABLE, RESET, CLOCK AND STORED CODE, real edges through 1 kOhm
.param code=64
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
vrst rst_n_src 0 pwl(0 0 2u 0 2.01u {vdd})
rrst rst_n_src rst_n 1k
vclk clk32k_src 0 pulse(0 {vdd} 5u 10n 10n {0.5/32768 - 10n} {1/32768})
rclk clk32k_src clk32k 1k
rtrim trim 0 1k
vcode6 code_in6_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/64) - 2*floor(code/128))})
rcode6 code_in6_src code_in6 1k
vcode5 code_in5_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/32) - 2*floor(code/64))})
rcode5 code_in5_src code_in5 1k
vcode4 code_in4_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/16) - 2*floor(code/32))})
rcode4 code_in4_src code_in4 1k
vcode3 code_in3_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/8) - 2*floor(code/16))})
rcode3 code_in3_src code_in3 1k
vcode2 code_in2_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/4) - 2*floor(code/8))})
rcode2 code_in2_src code_in2 1k
vcode1 code_in1_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/2) - 2*floor(code/4))})
rcode1 code_in1_src code_in1 1k
vcode0 code_in0_src 0 pwl(0 0 1u 0 1.01u {vdd*(floor(code/1) - 2*floor(code/2))})
rcode0 code_in0_src code_in0 1k

* DUT
xtop vdd 0 iref en clk32k rst_n trim
+ code_in6 code_in5 code_in4 code_in3 code_in2 code_in1 code_in0
+ code6 code5 code4 code3 code2 code1 code0 done
+ out1p out1n out2p out2n out3p out3n out4p out4n slice dunring

* PIN LOADS
cl1p out1p 0 5p
cl1n out1n 0 5p
cl2p out2p 0 5p
cl2n out2n 0 5p
cl3p out3p 0 5p
cl3n out3n 0 5p
cl4p out4p 0 5p
cl4n out4n 0 5p

* SLICE INTO A KIT FLIP-FLOP, divide by two as a load
xff slice ffd en 0 0 vdd vdd ffq sky130_fd_sc_hd__dfrtp_1
xinv ffq 0 0 vdd vdd ffd sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(en) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) i(vsupply) v(slice)
+ v(vdd) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
* 0.76 ms with a 100 ns step keeps the mismatch runs inside CI's time. In development runs the
* amplitude in the last 0.3 ms read within 0.4% of its value at 1 ms, and a 50 ns step moved f
* by 0.03%, the amplitude by 0.1% and THD by 0.01 percentage point.
tran 20n 0.76m 0 100n
let en = v(en)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
let slice = v(slice)
set wr_singlescale
set wr_vecnames
wrdata ring.dat en d1 d2 d3 d4 i(vsupply) slice

* CODE IN USE AT THE END
let last = length(time) - 1
let high = v(vdd)[last] / 2
let code_out = 64*(v(code6)[last] gt high) + 32*(v(code5)[last] gt high) + 16*(v(code4)[last] gt high)
+ + 8*(v(code3)[last] gt high) + 4*(v(code2)[last] gt high) + 2*(v(code1)[last] gt high) + (v(code0)[last] gt high)
print code_out
.endc
.end
