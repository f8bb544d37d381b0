dunring restart: whole circuit at mid code, enabled, disabled once settled and enabled again, figures by benches/ringmeas.py
.include ../cells/dunring.sp

.include stimulus.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

* ENABLE, DISABLE AND ENABLE AGAIN, real edges through 1 kOhm
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd} 300u {vdd} 300.01u 0 320u 0 320.01u {vdd})
ren en_src en 1k

* RESET, CLOCK AND TRIM, real edges through 1 kOhm
vrst rst_n_src 0 pwl(0 0 2u 0 2.01u {vdd})
rrst rst_n_src rst_n 1k
vclk clk32k_src 0 pulse(0 {vdd} 5u 10n 10n {0.5/32768 - 10n} {1/32768})
rclk clk32k_src clk32k 1k
rtrim trim 0 1k

* DUT
xtop vdd 0 iref en clk32k rst_n trim
+ code6 code5 code4 code3 code2 code1 code0
+ code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0 done
+ out1p out1n out2p out2n out3p out3n out4p out4n slice dunring

.control
set num_threads=1
save v(en) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) i(vsupply) v(slice)
* The second enable at 320 us leaves 240 us to settle ahead of the 0.3 ms window that
* ringmeas.py reads at the end, at the ring bench's 100 ns step.
tran 20n 0.86m 0 100n
let en = v(en)
let d1 = v(out1p) - v(out1n)
let d2 = v(out2p) - v(out2n)
let d3 = v(out3p) - v(out3n)
let d4 = v(out4p) - v(out4n)
let slice = v(slice)
set wr_singlescale
set wr_vecnames
wrdata ring.dat en d1 d2 d3 d4 i(vsupply) slice
.endc
.end
