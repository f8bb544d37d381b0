.subckt peakdet W1P W1N W2P W2N W3P W3N W4P W4N VSETAP VSETBP VSETBN VSETAN IDET VDET VREP VDD VSS

* BIAS
XM1 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA from IDET
XM2 sq IDET VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ squarer tail, 0.6 uA

* INPUT PAIRS
* Each pair has one tail and split source degeneration, so a tail error moves only
* the pair's output common mode and never its offset. Every tail is two long devices
* in series because tail matching sets the balance spread. The replica pairs match
* the output pairs device for device.
XM3 td1 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ tail, 0.44 uA, short enough for the IDET line to settle in a few us
XM4 sd1 IDET td1 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR1 sd1 sd1p VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ degeneration, 40 kOhm a side, low for gain ahead of the squarer
XR2 sd1 sd1n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM5 d1p W1P sd1p sd1p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at ss, 128 um2 for offset
XM6 d1n W1N sd1n sd1n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 d1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850 $ load, 0.83 MOhm, pole near 2 MHz with the squarer's gates
XR4 d1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM7 td2 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM8 sd2 IDET td2 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR5 sd2 sd2p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR6 sd2 sd2n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM9 d2p W2P sd2p sd2p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 d2n W2N sd2n sd2n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR7 d2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR8 d2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM11 td3 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM12 sd3 IDET td3 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR9 sd3 sd3p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR10 sd3 sd3n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM13 d3p W3P sd3p sd3p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 d3n W3N sd3n sd3n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR11 d3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR12 d3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM15 td4 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM16 sd4 IDET td4 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR13 sd4 sd4p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR14 sd4 sd4n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM17 d4p W4P sd4p sd4p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM18 d4n W4N sd4n sd4n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR15 d4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR16 d4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850

* REPLICA PAIRS
* The replicas hold the ring's outputs as they stand at 22.5 degrees of phase, two pairs at
* A cos(22.5) and two at A sin(22.5). That matches the ring's sum of fourth and sixth powers
* as well as its sum of squares, so the squarer's departure from square law cancels.
XM19 tr1 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM20 sr1 IDET tr1 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR17 sr1 sr1p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR18 sr1 sr1n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM21 r1p VSETAP sr1p sr1p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22 r1n VSETAN sr1n sr1n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR19 r1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR20 r1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM23 tr2 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM24 sr2 IDET tr2 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR21 sr2 sr2p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR22 sr2 sr2n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM25 r2p VSETAP sr2p sr2p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM26 r2n VSETAN sr2n sr2n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR23 r2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR24 r2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM27 tr3 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM28 sr3 IDET tr3 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR25 sr3 sr3p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR26 sr3 sr3n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM29 r3p VSETBP sr3p sr3p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM30 r3n VSETBN sr3n sr3n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR27 r3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR28 r3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XM31 tr4 IDET VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM32 sr4 IDET tr4 VDD sky130_fd_pr__pfet_01v8 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
XR29 sr4 sr4p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR30 sr4 sr4n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM33 r4p VSETBP sr4p sr4p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM34 r4n VSETBN sr4n sr4n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR31 r4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850
XR32 r4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=850

* SQUARER
XM35 VDET d1p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM36 VDET d1n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 VDET d2p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM38 VDET d2n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 VDET d3p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 VDET d3n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM41 VDET d4p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM42 VDET d4n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM43 VREP r1p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM44 VREP r1n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 VREP r2p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 VREP r2n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM47 VREP r3p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM48 VREP r3n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 VREP r4p sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM50 VREP r4n sq sq sky130_fd_pr__pfet_01v8 w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LOADS
* Pair offsets leave a ripple at the ring frequency on VDET, which the PI's proportional path
* would pass on to VCTL. The capacitors filter it with a pole near 80 kHz for the difference.
XCDET VDET VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ 2.2 pF
XCREP VREP VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33
XR33 VDET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1450
XR34 VREP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1450
* The shunt lowers the differential gain by 0.6 and lifts the differential pole, for the
* amplitude loop's phase margin at ss. At balance VDET equals VREP, so it carries no current there.
XRSH VDET VREP VSS sky130_fd_pr__res_high_po w=0.35 l=4170 $ 4.5 MOhm
.ends
