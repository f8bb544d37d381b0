* REFERENCE CURRENT
* With tracking=0 the bench feeds 1 uA behind 100 MOhm and 1 pF. With tracking=1 the current comes
* from a bias generator as an SoC makes it, 0.25 V over a kit res_high_po of the setpoint string's
* width, copied into the pin, so the amplitude no longer follows res_high_po. The copy is the
* bench's own and ideal. A kit mirror with its amplifier turned off at tracking=0 left the
* operating point without a solution in one ss mismatch sample.
iref 0 iref {1u*(1 - tracking)}
rref iref 0 100meg
cref iref 0 1p

vbg bg 0 0.25
xrbg bg rsense_bg 0 sky130_fd_pr__res_high_po w=2.85 l=2246 $ 250 kOhm at tt, 27 C
vsense_bg rsense_bg 0 0
fbg 0 iref vsense_bg {tracking}
