Miller OTA loop gain as the preset follower, between the detector's outputs and four sections on VCTL
.include ../cells/ring.sp

.include iref.sp

.param tracking=0

* SUPPLY, ENABLE AND PRESET
vdd vdd 0 {vdd}
ven en 0 {vdd}
vpre pre 0 {vdd}

* BIAS AND DAC, code 64
xdac vdd 0 0 0 0 0 0 en iref isec1 isec2 isec3 isec4
+ ifix1 ifix2 ifix3 ifix4 idet iota islc vcm vsetap vsetbp vsetbn vsetan vdd 0 dac

* DETECTOR AT BALANCE
* VREP and VDET come from the detector itself, because its load resistors, 2.2 pF capacitors and
* the shunt between them set the impedance at the OTA's inputs. Its ring inputs sit on the
* replicas' setpoint taps, so VDET equals VREP.
xdet vsetap vsetan vsetap vsetan vsetbp vsetbn vsetbp vsetbn vsetap vsetbp vsetbn vsetan
+ idet vdet vrep vdd 0 peakdet

* LOOP BREAK AT THE OTA'S INVERTING INPUT
* PIN also reaches VREP through the loop filter's input resistor and the detector's shunt, a
* positive path of about 0.06 that the break leaves closed. At low frequency the return ratio is
* therefore near -18 (25 dB at 180 degrees) rather than the OTA's gain, so the margin is read as
* the phase of -T at the crossing, between -180 and 180 degrees.
lbreak pin inn 1e6
cbreak inn ac 1
vac ac 0 dc 0 ac 1
xdut vrep inn vctl stage1 iota vdd 0 ota
xlf vdet vrep pin vctl stage1 pre en vcm isec1 iota vdd 0 loopfilter

* VCTL LOADS
* VCTL drives the steering pair of every section, so the ring itself is the load here, with the
* core's wire estimates in place of a lumped gate capacitance.
xring out1p out1n out2p out2n out3p out3n out4p out4n z1p z1n z2p z2n z3p z3n z4p z4n vctl vcm
+ isec1 isec2 isec3 isec4 ifix1 ifix2 ifix3 ifix4 vdd 0 ring
cw_vctl vctl 0 40f
cw_vcm vcm 0 40f

.control
set num_threads=1
save v(pin) v(inn) v(xlf.vpre) v(vcm) v(xlf.pz)
op
let vpre_mv = 1000*(v(xlf.vpre) - v(vcm))
let pz_v = v(xlf.pz)
echo "vpre_mv = $&vpre_mv"
echo "pz_v = $&pz_v"
ac dec 20 1 100meg
let gain = -v(pin)/v(inn)
let mag = db(gain)
let phs = 180/pi*ph(-gain) - 180
meas ac dc_gain_db find mag at=1
meas ac ugf when mag=0
meas ac ph_ugf find phs when mag=0
let ugf_khz = ugf/1000
let pm_deg = 180 + ph_ugf
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"
.endc
.end
