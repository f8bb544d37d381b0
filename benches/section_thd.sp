vdba section distortion, 100 mV peak differential drive at the -45 degree frequency, VCTL at ceiling and floor
.option num_threads=1 reltol=1e-4

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm cmsrc 0 0.4
rcm cmsrc vcm 10k
vctl ctlsrc 0 0.7
rctl ctlsrc vctl 10k

* BIAS, (24 + code) x 10 nA per section
.param code=64
isec1 isec1 0 {(24 + code) * 10n}
ifix1 ifix1 0 1u
isec2 isec2 0 {(24 + code) * 10n}
ifix2 ifix2 0 1u

* DIFFERENTIAL DRIVE, FOLLOWER-LIKE SOURCE IMPEDANCE
* The sine frequency is replaced by the measured -45 degree point before each transient run.
vinp drvp 0 dc 0.4 ac 0.5 sin(0.4 0.05 120k)
vinn drvn 0 dc 0.4 ac 0.5 180 sin(0.4 -0.05 120k)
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
foreach level 0.7 0.1
  alter vctl dc=$level

* -45 DEGREE POINT
  ac dec 200 10k 1meg
  let h = (v(wp) - v(wn)) / (v(inp) - v(inn))
  let phase = 180 / pi * cph(h)
  meas ac fdrive when phase=-45
  set fsine = "$&fdrive"
  alter @vinp[sin] = [ 0.4 0.05 $fsine ]
  alter @vinn[sin] = [ 0.4 -0.05 $fsine ]

* 20 CYCLES TO SETTLE, THEN 10 ON A UNIFORM GRID
  let period = 1 / fdrive
  let tstep = period / 256
  let tstop = 30 * period
  let tstart = 20 * period
  let tmax = period / 500
  set tstepv = "$&tstep"
  set tstopv = "$&tstop"
  set tstartv = "$&tstart"
  set tmaxv = "$&tmax"
  tran $tstepv $tstopv $tstartv $tmaxv
  linearize v(wp) v(wn)

* HARMONICS 1 TO 9 OF THE DIFFERENTIAL OUTPUT, TRAPEZOIDAL SUMS OVER WHOLE CYCLES
  let y = v(wp) - v(wn)
  let angle = 2 * pi * $fsine * (time - time[0])
  let points = length(y) - 1
  let power = 0
  let k = 1
  while k < 10
    let c = y * cos(k * angle)
    let s = y * sin(k * angle)
    let ck = 2 * (mean(c) * length(c) - 0.5 * c[0] - 0.5 * c[points]) / points
    let sk = 2 * (mean(s) * length(s) - 0.5 * s[0] - 0.5 * s[points]) / points
    if k = 1
      let fundamental = 1000 * sqrt(ck^2 + sk^2)
    else
      let power = power + 1e6 * (ck^2 + sk^2)
    end
    let k = k + 1
  end
  let thd = 100 * sqrt(power) / fundamental
  if $level > 0.4
    set thd_ceiling = "$&thd"
    set amp_ceiling = "$&fundamental"
  else
    set thd_floor = "$&thd"
    set amp_floor = "$&fundamental"
  end
end
echo "amp_ceiling_mv = $amp_ceiling"
echo "amp_floor_mv = $amp_floor"
echo "thd_ceiling_pct = $thd_ceiling"
echo "thd_floor_pct = $thd_floor"
.endc
.end
