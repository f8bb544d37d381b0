.include ring.sp

.subckt dunring_core VDD VSS IREF EN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N SLICE

* BIAS AND DAC
xdac CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN IREF isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan VDD VSS dac

* RING
xring OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N z1p z1n z2p z2n z3p z3n z4p z4n vctl vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 VDD VSS ring

* AMPLITUDE DETECTOR
xdet OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N vsetap vsetbp vsetbn vsetan idet vdet vrep VDD VSS peakdet

* AMPLITUDE INTEGRATOR
xota vrep pi_n vctl stage1 iota VDD VSS ota
xlf vdet vrep pi_n vctl stage1 pre EN vcm isec1 iota VDD VSS loopfilter

* SLICER AND KICK
xslc OUT4P OUT4N SLICE islc VDD VSS slicer
xkick EN pre z1p z1n z2p z2n z3p z3n z4p z4n iota VDD VSS kick

* WIRING
cw_vctl vctl VSS 40f $ est. wire load, VCTL to four sections
cw_vcm vcm VSS 40f $ est. wire load, VCM to four sections and the detector
.ends dunring_core
