dunring ring_ceiling: ring with VCTL held at its ceiling from enable, figures by benches/ringmeas.py
.include ../cells/ring.sp

* SUPPLY
vsupply vdd 0 {vdd}

* REFERENCE CURRENT, 1 uA behind 100 MOhm and 1 pF
iref 0 iref 1u
rref iref 0 100meg
cref iref 0 1p

* ENABLE AND CODE 64, real edges through 1 kOhm
ven en_src 0 pwl(0 0 10u 0 10.01u {vdd})
ren en_src en 1k
vcode6 code6_src 0 pwl(0 0 1u 0 1.01u {vdd})
rcode6 code6_src code6 1k
rcode5 0 code5 1k
rcode4 0 code4 1k
rcode3 0 code3 1k
rcode2 0 code2 1k
rcode1 0 code1 1k
rcode0 0 code0 1k

* FORCED CONTROL, VCM + 0.3 V
vctl vctl_src 0 0.7
rctl vctl_src vctl 10k

* DUT
xdac code6 code5 code4 code3 code2 code1 code0 en iref isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan vdd 0 dac
xring out1p out1n out2p out2n out3p out3n out4p out4n z1p vctl vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 vdd 0 ring
xkick en z1p pre vdd 0 kick
xslc out4p out4n slice islc vdd 0 slicer

* LOADS: pins, detector and OTA bias stand-ins
cl1p out1p 0 5p
cl1n out1n 0 5p
cl2p out2p 0 5p
cl2n out2n 0 5p
cl3p out3p 0 5p
cl3n out3n 0 5p
cl4p out4p 0 5p
cl4n out4n 0 5p
xdet out1p out1n out2p out2n out3p out3n out4p out4n vsetap vsetbp vsetbn vsetan idet vdet vrep vdd 0 peakdet
rdet vdet 0 1meg
rrep vrep 0 1meg
riota iota vdd 1meg

* SLICE INTO A KIT FLIP-FLOP, divide by two as a load
xff slice ffd en 0 0 vdd vdd ffq sky130_fd_sc_hd__dfrtp_1
xinv ffq 0 0 vdd vdd ffd sky130_fd_sc_hd__inv_1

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
