dunring ring at a fixed code: the core with CODE driven from the bench, for the model bench
.include ../cells/dunring_core.sp

.include stimulus.sp
.include enable.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

* DUT
xcore vdd 0 iref en code6 code5 code4 code3 code2 code1 code0
+ out1p out1n out2p out2n out3p out3n out4p out4n slice dunring_core

.control
set num_threads=1
save v(en) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) i(vsupply) v(slice)
* 0.76 ms with a 100 ns step keeps the model bench inside CI's time. In development runs the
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
.endc
.end
