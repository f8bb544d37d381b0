Miller OTA loop gain in unity feedback with the PI network load, and the VCTL clamp
.option num_threads=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iota iota 0 1u
vcm vcm 0 0.4
vrep inp 0 0.435
vdet vdet 0 0.435
vpre pre 0 0

* section unit bias, four units at 0.22 uA each as at mid code
xms1 isec isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms2 isec isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 isec isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms4 isec isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
isec isec 0 0.88u

* UNITY FEEDBACK
lbreak out inn 1e6
cbreak inn ac 1
vac ac 0 dc 0 ac 1
xdut inp inn out stage1 iota vdd 0 ota
xrdet vdet pi_d 0 sky130_fd_pr__res_high_po w=0.35 l=800 $ detector load
xlf pi_d inp inn out stage1 pre vdd vcm isec iota vdd 0 loopfilter
cgates out 0 80f $ est. wire load, VCTL gates of four sections

* OTA WOUND UP AGAINST THE CLAMP
iota2 iota2 0 1u
vinn2 inn2 0 0.435
vinp2 inp2 0 0.535
xdut2 inp2 inn2 out2 stage2 iota2 vdd 0 ota
xlf2 vdet2 inp2 pin2 out2 stage2 pre vdd vcm isec iota2 vdd 0 loopfilter
vdet2 vdet2 0 0.435
cpin2 pin2 0 1p

* -gm steering pair of a section, gate on the clamped VCTL
xmt sr isec vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmr1 nh out2 sr sr sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmr2 ng vcm sr sr sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
vnh nh 0 0.1
vng ng 0 0.1

* The OTA has a second operating point with its output high and the mirror off, which
* the clamp can hold in unity feedback. Start the operating point at the working one.
.nodeset v(out)=0.435 v(inn)=0.435

.control
set num_threads=1
save v(out) v(inn) v(inp) v(out2) v(vcm) i(vnh) i(vng)
op
let vos_uv = 1e6*(v(inn) - v(inp))
let vctl_clamp_mv = 1000*(v(out2) - v(vcm))
let clamp_steer_pct = 100*i(vng)/(i(vng) + i(vnh))
echo "offset_uv = $&vos_uv"
echo "vctl_clamp_mv = $&vctl_clamp_mv"
echo "clamp_steer_pct = $&clamp_steer_pct"
ac dec 20 1 100meg
let gain = -v(out)/v(inn)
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
