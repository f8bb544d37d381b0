dunring preset: VCTL and VCM when PRE falls, whole core from enable at mid code
.include ../cells/dunring_core.sp

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT, 1 uA behind 100 MOhm and 1 pF
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p

* ENABLE AND CODE, real edges through 1 kOhm
.param code=64
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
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

* DUT
xcore vdd 0 iref en code6 code5 code4 code3 code2 code1 code0
+ out1p out1n out2p out2n out3p out3n out4p out4n slice dunring_core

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
save v(xcore.pre) v(xcore.vctl) v(xcore.vcm) v(xcore.vsetap) v(xcore.vsetan) v(xcore.vsetbp) v(xcore.vsetbn)
tran 20n 140u 0 50n
let pre = v(xcore.pre)
meas tran tpre when pre=0.8 fall=1
let tstep = tpre + 5u
meas tran vctl_pre find v(xcore.vctl) at=$&tpre
meas tran vctl_late find v(xcore.vctl) at=$&tstep
meas tran vcm_pre find v(xcore.vcm) at=$&tpre
meas tran vcm_end find v(xcore.vcm) at=140u
let vseta = v(xcore.vsetap) - v(xcore.vsetan)
let vsetb = v(xcore.vsetbp) - v(xcore.vsetbn)
meas tran seta find vseta at=140u
meas tran setb find vsetb at=140u
let tpre_us = 1e6*tpre
let vctl_at_pre_mv = 1000*(vctl_pre - vcm_pre)
let vctl_step_mv = 1000*(vctl_late - vctl_pre)
let vctl_after_mv = 1000*(vctl_late - vcm_pre)
let vcm_error_at_pre_mv = 1000*(vcm_pre - vcm_end)
let setpoint_mv = 1000*sqrt(seta^2 + setb^2)
echo "tpre_us = $&tpre_us"
echo "vctl_at_pre_mv = $&vctl_at_pre_mv"
echo "vctl_step_mv = $&vctl_step_mv"
echo "vctl_after_mv = $&vctl_after_mv"
echo "vcm_error_at_pre_mv = $&vcm_error_at_pre_mv"
echo "setpoint_mv = $&setpoint_mv"
.endc
.end
