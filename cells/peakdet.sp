.subckt peakdet W1P W1N W2P W2N W3P W3N W4P W4N VSETAP VSETBP VSETBN VSETAN IDET VDET VREP VDD VSS

* BIAS
XM1 IDET IDET hb VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode, 1 uA from IDET
XRB1 VDD hb VSS sky130_fd_pr__res_high_po w=0.35 l=154 $ 150 kOhm, 0.15 V of degeneration as on every tail
* The squarer tail runs at a lower current density than the diode, so the difference of their
* gate-source voltages adds to the drop on XRB2 and the tail current rises with temperature.
* That takes part of the squarer's gain rise at -40 C out of the amplitude loop's gain.
XM2 sq IDET hsq VDD sky130_fd_pr__pfet_01v8 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ squarer tail
XRB2 VDD hsq VSS sky130_fd_pr__res_high_po w=0.35 l=700 $ 680 kOhm

* INPUT PAIRS
* Each pair has one tail and split source degeneration, so a tail error moves only
* the pair's output common mode and never its offset. The squarer still reads that
* common mode as amplitude, so every tail stands on a res_high_po source resistor
* that drops about 0.15 V, which sets its current by the resistor rather than by
* the device's threshold. The replica pairs match the output pairs device for device.
XM3 td1 IDET htd1 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ tail, short enough for the IDET line to settle in a few us
XRTd1 VDD htd1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM4 sd1 IDET td1 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR1 sd1 sd1p VSS sky130_fd_pr__res_high_po w=0.35 l=40 $ 40 kOhm a side keeps both devices on, so their gate charge loads w linearly
XR2 sd1 sd1n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM5 d1p W1P sd1p sd1p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt for headroom at ss, 128 um2, no wider because their gate charge on w adds to the ring's THD
XM6 d1n W1N sd1n sd1n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR3 d1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510 $ load, 0.5 MOhm, low for the pole with the squarer's gates
XR4 d1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM7 td2 IDET htd2 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTd2 VDD htd2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM8 sd2 IDET td2 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR5 sd2 sd2p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR6 sd2 sd2n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM9 d2p W2P sd2p sd2p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM10 d2n W2N sd2n sd2n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR7 d2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR8 d2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM11 td3 IDET htd3 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTd3 VDD htd3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM12 sd3 IDET td3 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR9 sd3 sd3p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR10 sd3 sd3n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM13 d3p W3P sd3p sd3p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM14 d3n W3N sd3n sd3n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR11 d3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR12 d3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM15 td4 IDET htd4 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTd4 VDD htd4 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM16 sd4 IDET td4 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR13 sd4 sd4p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR14 sd4 sd4n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM17 d4p W4P sd4p sd4p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM18 d4n W4N sd4n sd4n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR15 d4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR16 d4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510

* REPLICA PAIRS
* The replicas hold the ring's outputs as they stand at 22.5 degrees of phase, two pairs at
* A cos(22.5) and two at A sin(22.5). That matches the ring's sum of fourth and sixth powers
* as well as its sum of squares, so the squarer's departure from square law cancels.
XM19 tr1 IDET htr1 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTr1 VDD htr1 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM20 sr1 IDET tr1 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR17 sr1 sr1p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR18 sr1 sr1n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM21 r1p VSETAP sr1p sr1p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM22 r1n VSETAN sr1n sr1n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR19 r1p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR20 r1n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM23 tr2 IDET htr2 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTr2 VDD htr2 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM24 sr2 IDET tr2 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR21 sr2 sr2p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR22 sr2 sr2n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM25 r2p VSETAP sr2p sr2p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM26 r2n VSETAN sr2n sr2n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR23 r2p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR24 r2n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM27 tr3 IDET htr3 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTr3 VDD htr3 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM28 sr3 IDET tr3 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR25 sr3 sr3p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR26 sr3 sr3n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM29 r3p VSETBP sr3p sr3p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM30 r3n VSETBN sr3n sr3n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR27 r3p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR28 r3n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XM31 tr4 IDET htr4 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRTr4 VDD htr4 VSS sky130_fd_pr__res_high_po w=0.35 l=210
XM32 sr4 IDET tr4 VDD sky130_fd_pr__pfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XR29 sr4 sr4p VSS sky130_fd_pr__res_high_po w=0.35 l=40
XR30 sr4 sr4n VSS sky130_fd_pr__res_high_po w=0.35 l=40
XM33 r4p VSETBP sr4p sr4p sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM34 r4n VSETBN sr4n sr4n sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
XR31 r4p VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510
XR32 r4n VSS VSS sky130_fd_pr__res_high_po w=0.35 l=510

* SQUARER
* Squarer mismatch is the largest share of the balance spread. Area beyond 27 um2 a
* device lowers the pole on the pair loads and moves the balance at 220 kHz.
XM35 VDET d1p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ W/L near 1 for weak inversion
XM36 VDET d1n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM37 VDET d2p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM38 VDET d2n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM39 VDET d3p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM40 VDET d3n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM41 VDET d4p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM42 VDET d4n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM43 VREP r1p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM44 VREP r1n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM45 VREP r2p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM46 VREP r2n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM47 VREP r3p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM48 VREP r3n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM49 VREP r4p sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM50 VREP r4n sq sq sky130_fd_pr__pfet_01v8 w=5 l=5.4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* OUTPUT LOADS
* Pair offsets leave a ripple at the ring frequency on VDET, which the PI's proportional path
* would pass on to VCTL. The capacitors filter it, and 1.5 pF keeps their pole for the
* difference above the amplitude loop's crossover at ss and 1.98 V.
XCDET VDET VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7 $ 1.5 pF
XCREP VREP VSS sky130_fd_pr__cap_mim_m3_1 w=27.7 l=27.7
XR33 VDET VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1450
XR34 VREP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1450
* The shunt lowers the differential gain by 0.6 and lifts the differential pole, for the
* amplitude loop's phase margin at ss. At balance VDET equals VREP, so it carries no current there.
XRSH VDET VREP VSS sky130_fd_pr__res_high_po w=0.35 l=4170 $ 4.5 MOhm
.ends
