dunring ring_floor: ring with VCTL held at its floor from enable must decay after the kick
.include ../cells/ring.sp

.include stimulus.sp
.include enable.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

* FORCED CONTROL, VCM - 0.3 V
vctl vctl_src 0 0.1
rctl vctl_src vctl 10k

* DUT
xdac code6 code5 code4 code3 code2 code1 code0 en iref isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan vdd 0 dac
xring out1p out1n out2p out2n out3p out3n out4p out4n z1p z1n z2p z2n z3p z3n z4p z4n vctl vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 vdd 0 ring
xkick en pre z1p z1n z2p z2n z3p z3n z4p z4n iota vdd 0 kick
xslc out4p out4n slice islc vdd 0 slicer

* DETECTOR AND OTA BIAS STAND-INS
xdet out1p out1n out2p out2n out3p out3n out4p out4n vsetap vsetbp vsetbn vsetan idet vdet vrep vdd 0 peakdet
rdet vdet 0 1meg
rrep vrep 0 1meg
xmiota iota iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the OTA's bias diode

.control
set num_threads=1
save v(out1p) v(out1n) v(pre)
tran 20n 300u 0 50n
let d1 = v(out1p) - v(out1n)
meas tran kick_at when v(pre)=0.9 fall=1
let early_from = kick_at + 5e-6
let early_to = kick_at + 25e-6
let late_from = kick_at + 180e-6
let late_to = kick_at + 200e-6
meas tran early_max max d1 from=$&early_from to=$&early_to
meas tran early_min min d1 from=$&early_from to=$&early_to
meas tran late_max max d1 from=$&late_from to=$&late_to
meas tran late_min min d1 from=$&late_from to=$&late_to
let kick_mv = 1e3 * (early_max - early_min) / 2
let decay_ratio = (late_max - late_min) / (early_max - early_min)
echo "kick_mv = $&kick_mv"
echo "decay_ratio = $&decay_ratio"
.endc
.end
