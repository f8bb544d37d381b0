Miller OTA loop gain in the preset configuration, following VREP with the capacitor on the preset level
.option num_threads=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iota iota 0 1u
ivcm 0 vcm 1u
xrvcm vcm 0 0 sky130_fd_pr__res_high_po w=0.35 l=401 $ VCM as IREF x R, as in the dac
vrep inp 0 0.435
vdet vdet 0 0.38
vpre pre 0 {vdd}
isec isec 0 0.22u
xms isec isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOOP BREAK AT THE OTA'S INVERTING INPUT
lbreak pin inn 1e6
cbreak inn ac 1
vac ac 0 dc 0 ac 1
xdut inp inn out stage1 iota vdd 0 ota
xrdet vdet pi_d 0 sky130_fd_pr__res_high_po w=0.35 l=800 $ detector load
xlf pi_d inp pin out stage1 pre vdd vcm isec iota vdd 0 loopfilter
cgates out 0 80f $ est. wire load, VCTL gates of four sections

* The OTA has a second operating point with its output high and the mirror off.
* Start the operating point at the working one.
.nodeset v(pin)=0.435 v(inn)=0.435 v(xlf.pz)=0.5

.control
set num_threads=1
save v(pin) v(inn) v(out) v(xlf.vpre) v(vcm) v(xlf.pz)
op
let vpre_mv = 1000*(v(xlf.vpre) - v(vcm))
let pz_v = v(xlf.pz)
echo "vpre_mv = $&vpre_mv"
echo "pz_v = $&pz_v"
ac dec 20 1 100meg
let gain = -v(pin)/v(inn)
let mag = db(gain)
let phs = 180/pi*cph(gain)
meas ac dc_gain_db find mag at=1
meas ac ugf when mag=0
meas ac ph_ugf find phs when mag=0
let ugf_khz = ugf/1000
let pm_deg = 180 + ph_ugf
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
