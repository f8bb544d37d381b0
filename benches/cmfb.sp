vdba common-mode feedback loop gain, injected at the CMFB reference gates (VCM), T = H / (1 - H)
.option num_threads=1

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vcm cmsrc 0 0.4
rcm cmsrc vcm 10k
vctl ctlsrc 0 0.336
rctl ctlsrc vctl 10k

* The section's CMFB compares its w nodes only with VCM, so the common-mode response
* H = w_cm / VCM of the closed loop gives the loop gain as H / (1 - H). VCTL rides on
* VCM so that the steering pair sees no signal.
vcmdut cmdut 0 dc 0.4 ac 1
vctldut ctldut cmdut dc -0.064

* BIAS, (24 + code) x 10 nA per section
.param code=64
isec0 isec0 0 {(24 + code) * 10n}
ifix0 ifix0 0 1u
isec1 isec1 0 {(24 + code) * 10n}
ifix1 ifix1 0 1u
isec2 isec2 0 {(24 + code) * 10n}
ifix2 ifix2 0 1u

* PREVIOUS SECTION, INPUTS AT REST
vinp drvp 0 0.4
vinn drvn 0 0.4
rinp drvp inp 20k
rinn drvn inn 20k
x0 inp inn w0p w0n z0p z0n vctl vcm isec0 ifix0 vdd 0 vdba
c0p w0p 0 5p
c0n w0n 0 5p

* SECTION UNDER TEST AND ITS NEXT STAGE
x1 w0p w0n wp wn zp zn ctldut cmdut isec1 ifix1 vdd 0 vdba
cpinp wp 0 5p
cpinn wn 0 5p
x2 wp wn w2p w2n z2p z2n vctl vcm isec2 ifix2 vdd 0 vdba
c2p w2p 0 5p
c2n w2n 0 5p

.control
set num_threads=1
save wp wn w0p w0n cmdut
ac dec 100 100 100meg
let h = (v(wp) + v(wn)) / 2 / v(cmdut)
let loop = h / (1 - h)
let loopmag = mag(loop)
let loopphase = 180 / pi * cph(loop)
meas ac ugf when loopmag=1 fall=1
meas ac phase_ugf find loopphase at=ugf
let ugf_khz = ugf / 1e3
let pm_deg = 180 + phase_ugf
echo "ugf_khz = $&ugf_khz"
echo "pm_deg = $&pm_deg"

* COMMON MODE AROUND THE RING
* The crossed closing wire does not invert the common mode, so four sections in a row must not
* pass it on with gain at any phase: the peak of the section's common-mode transfer, to the
* fourth power, bounds that loop.
alter vcmdut ac=0
alter vinp ac=1
alter vinn ac=1
ac dec 100 1k 10meg
let hcm = mag((v(wp) + v(wn)) / (v(w0p) + v(w0n)))
meas ac cm_peak max hcm
let cm_ring_gain = cm_peak^4
echo "cm_ring_gain = $&cm_ring_gain"
.endc
.end
