.subckt vdba INP INN WP WN ZP ZN VCTL VCM ISEC IFIX VDD VSS

* DAC-SCALED BIAS
XMS1 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, 0.22 uA at mid code
XMS2 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 ISEC ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIXED BIAS
XMF1 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit, 0.25 uA
XMF2 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF3 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF4 IFIX IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF5 VCASC IFIX VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF6 VCASC VCASC NFB VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ puts the folding nodes near 0.5 V
XMF7 NFB NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink unit

* SIGNAL PAIRS
XMTA1 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA2 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA3 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTA4 SA ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1 FN INP SA SA sky130_fd_pr__pfet_01v8_lvt w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 4 uS at 0.44 uA, Vov 0.2 V
XMA2 FP WP SA SA sky130_fd_pr__pfet_01v8_lvt w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58

XMTB1 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB2 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB3 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTB4 SB ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1 FP INN SB SB sky130_fd_pr__pfet_01v8_lvt w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2 FN WN SB SB sky130_fd_pr__pfet_01v8_lvt w=3 l=5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* LOSS PAIR
XMTL SL ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=4 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 0.17 uA, the narrow-width bin runs strong
XML1 FP WP SL SL sky130_fd_pr__pfet_01v8_lvt w=0.45 l=5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ about 0.17 Gm, floor ring gain 0.7
XML2 FN WN SL SL sky130_fd_pr__pfet_01v8_lvt w=0.45 l=5 ad=0.1305 as=0.1305 pd=1.48 ps=1.48

* FOLDED CASCODE
XMKP1 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ six units of the CMFB diode
XMKP2 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP3 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP4 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP5 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKP6 FP NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN1 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN2 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN3 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN4 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN5 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN6 FN NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCP ZP VCASC FP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ cascode
XMCN ZN VCASC FN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLP1 ZP ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ top load, two units
XMLP2 ZP ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN1 ZN ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLN2 ZN ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* COUPLING CAPACITORS
XCP INN ZP sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2.0 pF
XCN INP ZN sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* NEGATIVE CONDUCTANCE
XMTR SR ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ceiling, one unit
XMR1 NH VCTL SR SR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ steers fully within 0.25 V
XMR2 NG VCM SR SR sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMG1 NG NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1:1 to the cross pair tail
XMG2 NT NG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXP1 ZP ZN XP VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ series pair acts as one long device, strong inversion
XMXP2 XP ZN NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN1 ZN ZP XN VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXN2 XN ZP NT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The steered-off current is drawn from both z nodes, so the common-mode load at z does not move with VCTL.
XMH1 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMH2 NH NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHP ZP NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN ZN NH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* FOLLOWERS
XMFP VDD ZP WP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps z low at ss
XMFN VDD ZN WN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWP1 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ eight units, 2 uA
XMWP2 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP3 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP4 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP5 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP6 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP7 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWP8 WP NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN1 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN2 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN3 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN4 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN5 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN6 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN7 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWN8 WN NFB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* COMMON-MODE FEEDBACK
XMQ1 SC1 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ1W VSS WP SC1 SC1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1.5 uS, loop crossover near 440 kHz
XMQ1R NCM VCM SC1 SC1 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 SC2 ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2W VSS WN SC2 SC2 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2R NCM VCM SC2 SC2 sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQD NCM NCM VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one folding sink unit

* WIRING
CWZP ZP VSS 10f $ est. wire load
CWZN ZN VSS 10f $ est. wire load
CWWP WP VSS 5f $ est. wire load
CWWN WN VSS 5f $ est. wire load
.ends vdba
