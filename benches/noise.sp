vdba section in place, output noise at mid code with VCTL at its floor
.option num_threads=1
* Sparse is named because KLU gives wrong .noise results.
.option sparse

* SUPPLY AND REFERENCES
* The bench resistors are noiseless, so the figure holds the section's own devices only.
vdd vdd 0 {vdd}
vcm cmsrc 0 0.4
rcm cmsrc vcm 10k noisy=0
vctl ctlsrc 0 0.1
rctl ctlsrc vctl 10k noisy=0

* BIAS, (24 + code) x 10 nA per section
.param code=64
isec1 isec1 0 {(24 + code) * 10n}
ifix1 ifix1 0 1u
isec2 isec2 0 {(24 + code) * 10n}
ifix2 ifix2 0 1u

* DIFFERENTIAL DRIVE FROM ONE SOURCE
* .noise refers to one input source, so vin is split into two halves around VCM.
vcmin cmin 0 0.4
vin din 0 dc 0 ac 1
edrvp drvp cmin din 0 0.5
edrvn drvn cmin din 0 -0.5
rinp drvp inp 20k noisy=0
rinn drvn inn 20k noisy=0

* SECTION AND ITS NEXT STAGE
x1 inp inn wp wn zp zn vctl vcm isec1 ifix1 vdd 0 vdba
x2 wp wn w2p w2n z2p z2n vctl vcm isec2 ifix2 vdd 0 vdba
cpinp wp 0 5p
cpinn wn 0 5p
cnextp w2p 0 5p
cnextn w2n 0 5p

* POLY RESISTOR CHECK
* The kit's resistor models declare themselves noiseless, so a lone res_high_po shows
* whether ngspice gives it thermal noise at all.
vpoly polyin 0 dc 0 ac 1
xpoly polyin polyout 0 sky130_fd_pr__res_high_po w=2.85 l=33.1
rpolyout polyout 0 1e12 noisy=0
vpolydc polydc 0 1
xpolydc polydc 0 0 sky130_fd_pr__res_high_po w=2.85 l=33.1

.control
set num_threads=1
set wr_singlescale

* SPECTRUM, 1 KHZ TO 1 MHZ
noise v(wp,wn) vin dec 50 1k 1meg
setplot previous
let onoise_nv = onoise_spectrum * 1e9
let inoise_nv = inoise_spectrum * 1e9
wrdata noise.dat onoise_nv inoise_nv

* BAND AROUND 100 KHZ
* 201 points from 90 kHz put 100 kHz at index 100.
noise v(wp,wn) vin lin 201 90k 110k
let band_uv = onoise_total * 1e6
echo "onoise_band_uv = $&band_uv"
setplot previous
let f_check_khz = frequency[100] / 1e3
let density_nv = onoise_spectrum[100] * 1e9
let input_nv = inoise_spectrum[100] * 1e9
let gain_100k = onoise_spectrum[100] / inoise_spectrum[100]
echo "f_check_khz = $&f_check_khz"
echo "onoise_100k_nv = $&density_nv"
echo "inoise_100k_nv = $&input_nv"
echo "gain_100k = $&gain_100k"

* POLY RESISTOR
noise v(polyout) vpoly lin 2 99k 101k
setplot previous
let poly_nv = onoise_spectrum[0] * 1e9
echo "poly_noise_nv = $&poly_nv"
op
let poly_kohm = -1e-3 / i(vpolydc)
echo "poly_kohm = $&poly_kohm"
.endc
.end
