peakdet balance against eight-phase sines
.option num_threads=1

.param vcm=0.4 freq=120k amp=0.1 rsrc=20k

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vsetp vsetp 0 {vcm+0.0353553}
vsetn vsetn 0 {vcm-0.0353553}
idet idet 0 1u

* RING OUTPUTS
.subckt wsrc out phase=0
vs src 0 sin({vcm} {amp/2} {freq} 0 0 {phase})
rs src out {rsrc}
cl out 0 5p
.ends
xw1p w1p wsrc phase=0
xw1n w1n wsrc phase=180
xw2p w2p wsrc phase=-45
xw2n w2n wsrc phase=135
xw3p w3p wsrc phase=-90
xw3n w3n wsrc phase=90
xw4p w4p wsrc phase=-135
xw4n w4n wsrc phase=45

* DETECTOR
xdut w1p w1n w2p w2n w3p w3n w4p w4n vsetp vsetn idet vdet vrep vdd 0 peakdet

* INTEGRATOR INPUT
* The PI input resistor returns to a copy of VREP, which stands in for the
* OTA's virtual ground.
evg vg 0 vrep 0 1
xrin vdet vg 0 sky130_fd_pr__res_high_po w=0.35 l=2000

.control
set num_threads=1
save v(vdet) v(vrep)
let amps = vector(3)
let diffs = vector(3)
let amps[0] = 0.08
let amps[1] = 0.1
let amps[2] = 0.12
let k = 0
foreach a 0.08 0.1 0.12
  alterparam amp = $a
  reset
  tran 20n 75u 25u
  let vd = v(vdet) - v(vrep)
  meas tran vdiff avg vd from=25u to=75u
  let diffs[k] = vdiff
  let k = k + 1
end
let vdiff_80_mv = 1000*diffs[0]
let vdiff_100_mv = 1000*diffs[1]
let vdiff_120_mv = 1000*diffs[2]
echo "vdiff_80_mv = $&vdiff_80_mv"
echo "vdiff_100_mv = $&vdiff_100_mv"
echo "vdiff_120_mv = $&vdiff_120_mv"

* balance by linear interpolation in amplitude squared
if diffs[0]*diffs[1] le 0
  let lo = 0
else
  let lo = 1
end
let a2lo = amps[lo]^2
let a2hi = amps[lo+1]^2
let a2 = a2lo + (a2hi - a2lo)*(0 - diffs[lo])/(diffs[lo+1] - diffs[lo])
let amp_balance_mv = 1000*sqrt(a2)
let slope = (diffs[2] - diffs[0])/(amps[2] - amps[0])
echo "amp_balance_mv = $&amp_balance_mv"
echo "slope_v_per_v = $&slope"
.endc
.end
