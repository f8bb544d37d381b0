vdba section in place, all-pass response at a given code
.option num_threads=1

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm cmsrc 0 0.4
rcm cmsrc vcm 10k
vctl ctlsrc 0 0.4
rctl ctlsrc vctl 10k

* BIAS, (24 + code) x 10 nA per section
.param code=64
isec1 isec1 0 {(24 + code) * 10n}
ifix1 ifix1 0 1u
isec2 isec2 0 {(24 + code) * 10n}
ifix2 ifix2 0 1u

* DIFFERENTIAL DRIVE, FOLLOWER-LIKE SOURCE IMPEDANCE
vinp drvp 0 dc 0.4 ac 0.5
vinn drvn 0 dc 0.4 ac 0.5 180
rinp drvp inp 20k
rinn drvn inn 20k

* SECTION AND ITS NEXT STAGE
x1 inp inn wp wn zp zn vctl vcm isec1 ifix1 vdd 0 vdba
x2 wp wn w2p w2n z2p z2n vctl vcm isec2 ifix2 vdd 0 vdba
cpinp wp 0 5p
cpinn wn 0 5p
cnextp w2p 0 5p
cnextn w2n 0 5p

.control
set num_threads=1
save inp inn wp wn

* NEGATIVE CONDUCTANCE HALFWAY
ac dec 200 1k 10meg
let h = (v(wp) - v(wn)) / (v(inp) - v(inn))
let phase = 180 / pi * cph(h)
meas ac f45_hz when phase=-45
let f45_khz = f45_hz / 1e3
echo "f45_khz = $&f45_khz"

* FLOOR
alter vctl dc=0.1
ac dec 200 1k 10meg
let h = (v(wp) - v(wn)) / (v(inp) - v(inn))
let phase = 180 / pi * cph(h)
let ring = mag(h)^4
meas ac gain45_floor find ring when phase=-45
meas ac gain135_floor find ring when phase=-135

* CEILING
alter vctl dc=0.7
ac dec 200 1k 10meg
let h = (v(wp) - v(wn)) / (v(inp) - v(inn))
let phase = 180 / pi * cph(h)
let ring = mag(h)^4
meas ac gain45_ceiling find ring when phase=-45
meas ac gain135_ceiling find ring when phase=-135
.endc
.end
