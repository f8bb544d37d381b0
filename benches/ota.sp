Miller OTA loop gain in unity feedback with the PI network load
.option num_threads=1

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
iota iota 0 1u
vcm vcm 0 0.4
vsetp vsetp 0 0.4353553
vrep inp 0 0.435
vdet vdet 0 0.435

* LOOP BREAK
lbreak out inn 1e6
cbreak inn ac 1
vac ac 0 dc 0 ac 1

xdut inp inn out iota vdd 0 ota

* PI NETWORK LOAD
xrdet vdet pi_d 0 sky130_fd_pr__res_high_po w=0.35 l=800 $ detector load
xrin pi_d inn 0 sky130_fd_pr__res_high_po w=0.35 l=2500
xrz out pi_z 0 sky130_fd_pr__res_high_po w=0.35 l=5000
xcint1 pi_z inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint2 pi_z inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint3 pi_z inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xcint4 pi_z inn sky130_fd_pr__cap_mim_m3_1 w=50 l=50
xspre1 out 0 inn 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xspre2 pi_z 0 pi_p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp pi_p vsetp 0 sky130_fd_pr__res_high_po w=0.35 l=50
xchi 0 vcm out out sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xclo vdd pi_cb out 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcbp pi_cb iota vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbn pi_cb pi_cb 0 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
cgates out 0 80f $ est. wire load, VCTL gates of four sections

.control
set num_threads=1
save v(out) v(inn) v(inp)
op
let vos_uv = 1e6*(v(inn) - v(inp))
echo "offset_uv = $&vos_uv"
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
