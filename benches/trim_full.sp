dunring trim on transistors: whole circuit with TRIM high from enable to DONE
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
vtrim trim_src 0 pwl(0 0 1u 0 1.01u {vdd})
rtrim trim_src trim 1k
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
save v(vdd) v(done) v(slice) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
tran 20n 36m 0 50n
let half = v(vdd)[0] / 2

* SEARCH TIME AND CODE FOUND
meas tran t_done when v(done)=$&half rise=1
let t_done_ms = 1e3 * t_done
let last = length(time) - 1
let code_found = 64*(v(code6)[last] gt half) + 32*(v(code5)[last] gt half) + 16*(v(code4)[last] gt half)
+ + 8*(v(code3)[last] gt half) + 4*(v(code2)[last] gt half) + 2*(v(code1)[last] gt half) + (v(code0)[last] gt half)

* FREQUENCY AFTER DONE, 100 SLICED CYCLES
meas tran t_first when v(slice)=$&half rise=1 td=$&t_done
meas tran t_hundredth when v(slice)=$&half rise=101 td=$&t_done
let f_trimmed_khz = 100 / (t_hundredth - t_first) / 1e3
echo "t_done_ms = $&t_done_ms"
echo "code_found = $&code_found"
echo "f_trimmed_khz = $&f_trimmed_khz"
.endc
.end
