dunring ring_ceiling: ring with VCTL held at its ceiling from enable, figures by benches/ringmeas.py
.include ../cells/ring.sp

.include stimulus.sp
.include enable.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0

* FORCED CONTROL, VCM + 0.3 V
vctl vctl_src 0 0.7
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
save v(en) v(out1p) v(out1n) v(out2p) v(out2n) v(out3p) v(out3n) v(out4p) v(out4n) i(vsupply) v(slice)
* Run as long as the ring bench, 0.76 ms with a 100 ns step.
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
