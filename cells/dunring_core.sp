.include ring.sp

.subckt dunring_core VDD VSS IREF EN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N SLICE

* BIAS AND DAC
xdac CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN IREF isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetp vsetn VDD VSS dac

* RING
xring OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N z1p vctl vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 VDD VSS ring

* AMPLITUDE DETECTOR
xdet OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N vsetp vsetn idet vdet vrep VDD VSS peakdet

* AMPLITUDE INTEGRATOR
xota vrep pi_n vctl iota VDD VSS ota
xpi_rin vdet pi_n VSS sky130_fd_pr__res_high_po w=0.35 l=2500 $ 2.5 MOhm, sets the proportional gain with the detector load
xpi_rz vctl pi_z VSS sky130_fd_pr__res_high_po w=0.35 l=5000 $ 5 MOhm, zero at 1.6 kHz with 20 pF
xpi_cint1 pi_z pi_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpi_cint2 pi_z pi_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpi_cint3 pi_z pi_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xpi_cint4 pi_z pi_n sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* PRESET
* While PRE is high the OTA follows VREP through xpi_s1 and xpi_s2 parks the
* capacitor's far plate on VSETP, so VCTL steps to VSETP when PRE falls and stays.
xpi_s1 vctl pre pi_n VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi_s2 pi_z pre pi_p VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpi_rp pi_p vsetp VSS sky130_fd_pr__res_high_po w=0.35 l=50 $ keeps the OTA follower stable against the 20 pF

* CLAMP
xpi_chi VSS vcm vctl vctl sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well on VCTL
xpi_clo VDD pi_cb vctl VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpi_cbp pi_cb iota VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA
xpi_cbn pi_cb pi_cb VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* SLICER AND KICK
xslc OUT4P OUT4N SLICE islc VDD VSS slicer
xkick EN z1p pre VDD VSS kick

* WIRING
cw_vctl vctl VSS 40f $ est. wire load, VCTL to four sections
cw_vcm vcm VSS 40f $ est. wire load, VCM to four sections and the detector
.ends dunring_core
