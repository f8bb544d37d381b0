peakdet balance against eight-phase sines
.option num_threads=1

.param vcm=0.4 dcm=0 freq=120k amp=0.1 rsrc=20k

* SUPPLY AND BIAS
* The setpoint is a snapshot of a 100 mV ring at 22.5 degrees of phase.
vdd vdd 0 {vdd}
vsetap vsetap 0 {vcm+0.0461940}
vsetbp vsetbp 0 {vcm+0.0191342}
vsetbn vsetbn 0 {vcm-0.0191342}
vsetan vsetan 0 {vcm-0.0461940}
idet idet 0 1u

* RING OUTPUTS
.subckt wsrc out phase=0
vs src 0 sin({vcm+dcm} {amp/2} {freq} 0 0 {phase})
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
xdut w1p w1n w2p w2n w3p w3n w4p w4n vsetap vsetbp vsetbn vsetan idet vdet vrep vdd 0 peakdet

* INTEGRATOR INPUT
* The PI input resistor returns to a copy of VREP, which stands in for the
* OTA's virtual ground.
evg vg 0 vrep 0 1
xrin vdet vg 0 sky130_fd_pr__res_high_po w=0.35 l=2500

.control
set num_threads=1
save v(vdet) v(vrep) v(w1p) v(w1n)
let amps = vector(3)
let amps[0] = 0.08
let amps[1] = 0.1
let amps[2] = 0.12
let diffs = vector(3)
let balance = vector(5)
let ripple = 0
let slope = 0
let vdiff_80_mv = 0
let vdiff_100_mv = 0
let vdiff_120_mv = 0

* three amplitudes in each case; the window holds 2, 6 and 11 whole periods at 40, 120 and 220 kHz
* cases: 120 kHz at common mode 0, +20 and -20 mV, then 40 and 220 kHz at common mode 0
let j = 0
foreach case 0 1 2 3 4
  if j = 1
    alterparam dcm = 0.02
  end
  if j = 2
    alterparam dcm = -0.02
  end
  if j = 3
    alterparam dcm = 0
    alterparam freq = 40k
  end
  if j = 4
    alterparam freq = 220k
  end
  let k = 0
  foreach a 0.08 0.1 0.12
    alterparam amp = $a
    reset
    tran 20n 70u 20u 100n
    let vd = v(vdet) - v(vrep)
    let vin = v(w1p) - v(w1n)
    meas tran vdiff avg vd from=20u to=70u
    meas tran vrms rms vin from=20u to=70u
    let diffs[k] = vdiff
    let amps[k] = sqrt(2)*vrms
    if j = 0 & k = 1
      let ripple = vecmax(vd) - vecmin(vd)
    end
    let k = k + 1
  end
  if j = 0
    let vdiff_80_mv = 1000*diffs[0]
    let vdiff_100_mv = 1000*diffs[1]
    let vdiff_120_mv = 1000*diffs[2]
    let slope = (diffs[2] - diffs[0])/(amps[2] - amps[0])
  end

  * balance by linear interpolation in the square of the amplitude at the detector's pins,
  * which sits below the source's behind its 20 kOhm and 5 pF
  if diffs[0]*diffs[1] le 0
    let lo = 0
  else
    let lo = 1
  end
  let a2lo = amps[lo]^2
  let a2hi = amps[lo+1]^2
  let a2 = a2lo + (a2hi - a2lo)*(0 - diffs[lo])/(diffs[lo+1] - diffs[lo])
  let balance[j] = 1000*sqrt(a2)
  let j = j + 1
end

let amp_balance_mv = balance[0]
let amp_balance_cmp_mv = balance[1]
let amp_balance_cmn_mv = balance[2]
let amp_balance_40k_mv = balance[3]
let amp_balance_220k_mv = balance[4]
let shift_p = abs(balance[1] - balance[0])
let shift_n = abs(balance[2] - balance[0])
if shift_p gt shift_n
  let cm_shift_pct = 100*shift_p/balance[0]
else
  let cm_shift_pct = 100*shift_n/balance[0]
end
let ripple_mv = 1000*ripple
echo "vdiff_80_mv = $&vdiff_80_mv"
echo "vdiff_100_mv = $&vdiff_100_mv"
echo "vdiff_120_mv = $&vdiff_120_mv"
echo "amp_balance_mv = $&amp_balance_mv"
echo "amp_balance_mv = $&amp_balance_40k_mv"
echo "amp_balance_mv = $&amp_balance_220k_mv"
echo "amp_balance_40k_mv = $&amp_balance_40k_mv"
echo "amp_balance_220k_mv = $&amp_balance_220k_mv"
echo "amp_balance_cmp_mv = $&amp_balance_cmp_mv"
echo "amp_balance_cmn_mv = $&amp_balance_cmn_mv"
echo "cm_shift_pct = $&cm_shift_pct"
echo "slope_v_per_v = $&slope"
echo "ripple_mv = $&ripple_mv"
.endc
.end
