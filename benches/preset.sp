dunring preset: VCTL and VCM when PRE falls, whole core from enable at mid code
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
