dunring enlow: supply current of the whole circuit with EN held low and every logic input static
.include ../cells/dunring.sp

.include stimulus.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

* ENABLE, CLOCK AND TRIM LOW, RESET RELEASED AT 2 US
ren en 0 1k
rclk clk32k 0 1k
rtrim trim 0 1k
vrst rst_n_src 0 pwl(0 0 2u 0 2.01u {vdd})
rrst rst_n_src rst_n 1k

* DUT
* The ammeter sits in the top level's VDD pin, so the flip-flop load's leakage stays out.
vidd vdd vdd_top 0
xtop vdd_top 0 iref en clk32k rst_n trim
+ code6 code5 code4 code3 code2 code1 code0
+ code_out6 code_out5 code_out4 code_out3 code_out2 code_out1 code_out0 done
+ out1p out1n out2p out2n out3p out3n out4p out4n slice dunring

.control
set num_threads=1
save i(vidd)
* A transient, because a failed operating point would pass silently as a transient one. The
* pin current alternates by about 60 nA from step to step under trapezoidal integration, since
* VDD is an ideal source, and the mean over 500 steps cancels it to within 1%.
tran 20n 100u 0 100n
meas tran idd_mean avg i(vidd) from=50u to=100u
let idd_en_low_na = 1e9*idd_mean
echo "idd_en_low_na = $&idd_en_low_na"
.endc
.end
