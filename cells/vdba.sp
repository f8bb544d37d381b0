.subckt vdba INP INN WP WN ZP ZN VCTL VCM ISEC IFIX VDD VSS

* DAC-SCALED BIAS
XMS1 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.22 uA at mid code
XMS2 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS3 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS4 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS5 NFS ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS6 NFS NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ scaled follower sink unit

* FIXED BIAS
XMF1 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.25 uA
XMF2 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF3 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF4 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF5 VCASC IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF6 VCASC VCASC NFB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts the folding nodes near 0.5 V
XMF7 NFB NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fixed follower sink unit

* SIGNAL PAIRS
XMTA1 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ six units a pair
XMTA2 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA3 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA4 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA5 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTA6 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1 FN INP SA SA sky130_fd_pr__pfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ W/L 0.3 halves the third harmonic at ss, six tail units keep Gm
XMA2 FP WP SA SA sky130_fd_pr__pfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

XMTB1 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB2 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB3 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB4 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB5 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB6 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1 FP INN SB SB sky130_fd_pr__pfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2 FN WN SB SB sky130_fd_pr__pfet_01v8_lvt w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LOSS PAIR
XMTL SL ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one unit, so the loss follows Gm at every code
XML1 FP WP SL SL sky130_fd_pr__pfet_01v8_lvt w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ about 0.2 Gm, floor ring gain 0.66
XML2 FN WN SL SL sky130_fd_pr__pfet_01v8_lvt w=0.9 l=10 ad=0.261 as=0.261 pd=2.38 ps=2.38

* FOLDED CASCODE
* Every current source that lands on z is a long unit, because its mismatch divided by Gm is the
* output offset. The sinks stop at l=8 because their gate load on NCM is the second pole of the
* CMFB loop, and at l=16 the common mode rings around the four sections. The lvt sinks keep NCM
* low enough for the CMFB pairs at ff. The two sinks a side for the pairs' added tail units sit on
* NFS, not NCM, because on NCM they raised the CMFB's loop gain by 9/7 and cost it 6 to 8 degrees
* of margin.
XMKP1 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven units, 7:3 to the CMFB diode
XMKP2 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP3 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP4 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP5 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP6 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP7 FP NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN2 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN3 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN4 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN5 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN6 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN7 FN NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP8 FP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one ISEC unit each, from NFS
XMKP9 FP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN8 FN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN9 FN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP ZP VCASC FP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMCN ZN VCASC FN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1 ZP ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ top load, three units, so the cascode stays on at code 0
XMLP2 ZP ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP3 ZP ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN1 ZN ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2 ZN ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN3 ZN ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* COUPLING CAPACITORS
XCP INN ZP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
XCN INP ZN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* NEGATIVE CONDUCTANCE
XMTR SR ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ceiling, one unit
XMR1 NH VCTL SR SR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ steers fully within 0.25 V
XMR2 NG VCM SR SR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMG1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 to the cross pair tail
XMG2 NT NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP1 ZP ZN XP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair acts as one long device, strong inversion
XMXP2 XP ZN NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN1 ZN ZP XN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN2 XN ZP NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The steered-off current is drawn from both z nodes, so the common-mode load at z does not move with VCTL.
XMH1 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP ZP NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN ZN NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWERS
* The follower's lag adds gain in proportion to Gm over its own gm, so five of the eight sink
* units per side follow the code. With fixed sinks the ring gain at the floor passed 1 at ff and
* high codes, and fully scaled sinks starve the follower at code 0.
XMFP VDD ZP WP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps z low at ss
XMFN VDD ZN WN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP1 WP NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.75 uA fixed and 1.1 uA at mid code
XMWP2 WP NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP3 WP NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP4 WP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP5 WP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP6 WP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP7 WP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP8 WP NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN1 WN NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN2 WN NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN3 WN NFB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN4 WN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN5 WN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN6 WN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN7 WN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN8 WN NFS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=16 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FEEDBACK
XMQ1A SC1 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ three units a pair
XMQ1B SC1 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ1C SC1 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ1W NCW WP SC1 SC1 sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3.7 uS, loop crossover near 350 kHz
XMQ1R NCM VCM SC1 SC1 sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQ2A SC2 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2B SC2 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2C SC2 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQ2W NCW WN SC2 SC2 sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQ2R NCM VCM SC2 SC2 sky130_fd_pr__pfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMQD1 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ three sink units
XMQD2 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQD3 NCM NCM VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQE1 NCW NCW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps both sides of the sensing pairs at one drain voltage
XMQE2 NCW NCW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMQE3 NCW NCW VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE BYPASS
* The z common mode reaches the sink gates directly through these capacitors. Without them a
* common-mode oscillation near 270 kHz and 0.35 V ran around the four sections for up to 200 us
* after enable. They also load z, which lowers the gain of the -135 degree mode.
XCBP ZP NCM sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 0.13 pF, common-mode ring gain 0.3 in place of 0.8
XCBN ZN NCM sky130_fd_pr__cap_mim_m3_1 w=8 l=8
.ends vdba
