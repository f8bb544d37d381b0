dunring loop gain: the amplitude loop broken at VCTL by series injection, whole core at mid code
.include ../cells/ring.sp

.include stimulus.sp
.include enable.sp
.include iref.sp
.include loads.sp

.param code=64
.param tracking=0
.param tone=0.7m

* DUT
* The core's blocks as in dunring_core, with VCTL split between the loop filter's output and the
* four sections' steering gates.
xdac code6 code5 code4 code3 code2 code1 code0 en iref isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan vdd 0 dac
xring out1p out1n out2p out2n out3p out3n out4p out4n z1p z1n z2p z2n z3p z3n z4p z4n vctl_ring vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 vdd 0 ring
xdet out1p out1n out2p out2n out3p out3n out4p out4n vsetap vsetbp vsetbn vsetan idet vdet vrep vdd 0 peakdet
xota vrep pi_n vctl stage1 iota vdd 0 ota
xlf vdet vrep pi_n vctl stage1 pre en vcm isec1 iota vdd 0 loopfilter
xslc out4p out4n slice islc vdd 0 slicer
xkick en pre z1p z1n z2p z2n z3p z3n z4p z4n iota vdd 0 kick
cw_vctl vctl_ring 0 40f
cw_vcm vcm 0 40f

* The loop filter keeps its load, a replica of the four steering gates.
xgate1 vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xgate2 vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xgate3 vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xgate4 vdd vctl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08

* INJECTION
* Twelve tones of 0.7 mV on the 4 kHz grid of the 250 us window that model/modelbench.py reads from
* 350 us. They start at 250 us, in series between the loop filter and the sections, whose gates
* draw no current. Tones of 2 mV gave a margin at ss within 0.2 degree of these.
vt1 vctl_ring t1 sin(0 {tone} 4k 250u)
vt2 t1 t2 sin(0 {tone} 8k 250u)
vt3 t2 t3 sin(0 {tone} 12k 250u)
vt4 t3 t4 sin(0 {tone} 16k 250u)
vt5 t4 t5 sin(0 {tone} 20k 250u)
vt6 t5 t6 sin(0 {tone} 24k 250u)
vt7 t6 t7 sin(0 {tone} 28k 250u)
vt8 t7 t8 sin(0 {tone} 32k 250u)
vt9 t8 t9 sin(0 {tone} 40k 250u)
vt10 t9 t10 sin(0 {tone} 48k 250u)
vt11 t10 t11 sin(0 {tone} 56k 250u)
vt12 t11 vctl sin(0 {tone} 64k 250u)

.control
set num_threads=1
save v(vctl) v(vctl_ring) v(vdet) v(vrep) v(out1p) v(out1n) v(out4p) v(out4n) v(en)
tran 20n 610u 0 100n
let d1 = v(out1p) - v(out1n)
let d4 = v(out4p) - v(out4n)
let vlf = v(vctl)
let vring = v(vctl_ring)
let vdiff = v(vdet) - v(vrep)
set wr_singlescale
set wr_vecnames
wrdata loop.dat d1 d4 vlf vring vdiff
.endc
.end
