.subckt peakdet W1P W1N W2P W2N W3P W3N W4P W4N VSETP VSETN IDET VDET VREP VDD VSS

* BIAS
XM1 IDET IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA from IDET
XM2 sq IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squarer tail, 1 uA

* INPUT PAIRS
* Each output has its own degenerated pair with fixed tails, which keeps the ring's
* common mode out of the squarer. The replica pairs match them device for device.
XM3 sd1p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.1 uA
XM4 sd1n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR1 sd1p sd1n VSS sky130_fd_pr__res_high_po w=0.35 l=2000 $ degeneration, 2 MOhm
XM5 d1p W1P sd1p sd1p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM6 d1n W1N sd1n sd1n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR2 d1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500 $ load, 2.5 MOhm
XR3 d1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM7 sd2p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 sd2n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR4 sd2p sd2n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM9 d2p W2P sd2p sd2p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM10 d2n W2N sd2n sd2n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR5 d2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR6 d2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM11 sd3p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 sd3n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR7 sd3p sd3n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM13 d3p W3P sd3p sd3p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM14 d3n W3N sd3n sd3n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR8 d3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR9 d3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM15 sd4p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM16 sd4n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR10 sd4p sd4n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM17 d4p W4P sd4p sd4p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM18 d4n W4N sd4n sd4n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR11 d4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR12 d4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500

* REPLICA PAIRS
XM19 sr1p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM20 sr1n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR13 sr1p sr1n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM21 r1p VSETP sr1p sr1p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM22 r1n VSETN sr1n sr1n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR14 r1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR15 r1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM23 sr2p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM24 sr2n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR16 sr2p sr2n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM25 r2p VSETP sr2p sr2p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM26 r2n VSETN sr2n sr2n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR17 r2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR18 r2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM27 sr3p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM28 sr3n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR19 sr3p sr3n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM29 r3p VSETP sr3p sr3p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM30 r3n VSETN sr3n sr3n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR20 r3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR21 r3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XM31 sr4p IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM32 sr4n IDET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XR22 sr4p sr4n VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XM33 r4p VSETP sr4p sr4p sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM34 r4n VSETN sr4n sr4n sky130_fd_pr__pfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XR23 r4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500
XR24 r4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=2500

* SQUARER
XM35 VDET d1p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM36 VDET d1n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM37 VDET d2p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM38 VDET d2n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM39 VDET d3p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM40 VDET d3n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM41 VDET d4p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM42 VDET d4n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM43 VREP r1p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM44 VREP r1n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM45 VREP r2p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM46 VREP r2n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM47 VREP r3p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM48 VREP r3n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM49 VREP r4p sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM50 VREP r4n sq sq sky130_fd_pr__pfet_01v8_lvt w=2 l=6 ad=0.58 as=0.58 pd=4.58 ps=4.58

* OUTPUT LOADS
XR25 VDET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800
XR26 VREP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=800
.ends
