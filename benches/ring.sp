dunring ring: whole circuit from enable at mid code, figures by benches/ringmeas.py
.include ../cells/dunring.sp

.include stimulus.sp
.include enable.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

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
+ v(vdd) v(code_out6) v(code_out5) v(code_out4) v(code_out3) v(code_out2) v(code_out1) v(code_out0)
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

* OUTPUT COMMON MODE, mean of all eight pins over the last 0.26 ms
let pins_cm = (v(out1p) + v(out1n) + v(out2p) + v(out2n) + v(out3p) + v(out3n) + v(out4p) + v(out4n)) / 8
meas tran cm_mean avg pins_cm from=0.5m to=0.76m
let out_cm_mv = 1000*cm_mean
echo "out_cm_mv = $&out_cm_mv"

* CODE IN USE AT THE END
let last = length(time) - 1
let high = v(vdd)[last] / 2
let code_out = 64*(v(code_out6)[last] gt high) + 32*(v(code_out5)[last] gt high) + 16*(v(code_out4)[last] gt high)
+ + 8*(v(code_out3)[last] gt high) + 4*(v(code_out2)[last] gt high) + 2*(v(code_out1)[last] gt high) + (v(code_out0)[last] gt high)
print code_out
.endc
.end
