* REFERENCE CURRENT
* With tracking=0 the bench feeds 1 uA behind 100 MOhm and 1 pF. With tracking=1 the current comes
* from a bias generator as an SoC makes it, 0.25 V over a kit res_high_po of the setpoint string's
* width, copied into the pin by a kit PMOS mirror, so the amplitude no longer follows res_high_po.
* The generator's amplifier is the bench's own and ideal.
iref 0 iref {1u*(1 - tracking)}
rref iref 0 100meg
cref iref 0 1p

vbg bg 0 {0.25*tracking}
ebg gate_bg 0 bg rtop_bg 1000
rgate_bg gate_bg gate_bg_f 1meg
cgate_bg gate_bg_f 0 1n $ crossover near 160 kHz, below the follower's pole on the resistor
xmbg pdiode_bg gate_bg_f rtop_bg 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrbg rtop_bg 0 0 sky130_fd_pr__res_high_po w=2.85 l=2246 $ 250 kOhm at tt, 27 C
xmpd_bg pdiode_bg pdiode_bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpo_bg iref pdiode_bg vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
