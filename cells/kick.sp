.subckt kick EN PRE Z1P Z1N Z2P Z2N Z3P Z3N Z4P Z4N IOTA VDD VSS

* ENABLE INVERTER
* The gates use l=0.5 because minimum length leaked about 80 nA at ff and 85 C.
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET DELAY
* CD charges from a copy of the OTA's bias, so PRE lasts long enough at every corner for VREP to
* settle before the integrator's preset is let go. A stack of long pfets ended PRE after 17 us at
* ff, while VREP was still rising.
XMDC DLY IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA, off while EN is low
XMDR DLY ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCD DLY VSS sky130_fd_pr__cap_mim_m3_1 w=33 l=33 $ about 2.2 pF

* The strong pfet puts the trip near VDD - |Vtp|, so PRE is longest at ff and high supply.
* The long nfet limits the shoot-through while the ramp crosses.
XMT1P DONEB DLY VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT1N DONEB DLY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMTF DLY DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ snaps DLY to VDD once tripped
XMT2P DONE DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMT2N DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRE = EN and not DONE
XMP1 PN1 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP2 PRE DONE PN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMP3 PRE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMP4 PRE DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PULSE DELAY
XMW1 LATEB DONE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The fall of LATEB sets the pulse width. Its pull-down is the same stacked nfet as the sink,
* so the kick charge follows CW and the stack ratio more than the corner.
XMW2 LATEB DONE WS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMW5 WS VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XCW LATEB VSS sky130_fd_pr__cap_mim_m3_1 w=11.7 l=11.7 $ 300 fF, sets the kick's charge
XMW3 LATE LATEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMW4 LATE LATEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* FIRE = not DONEB and not LATE
XMF1 FN1 DONEB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF2 FIRE LATE FN1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMF3 FIRE DONEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMF4 FIRE LATE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* RING HOLD
* Until PRE ends, and all the time EN is low, every section's z+ is tied to its z-. The ring
* then starts from zero at the kick, and never from the imbalance of its own bias coming up,
* which reached about 100 mV at 85 C. Both devices of each gate see z near 1 V.
XMH1N Z1P DONEB Z1N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH1P Z1P DONE Z1N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2N Z2P DONEB Z2N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH2P Z2P DONE Z2N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3N Z3P DONEB Z3N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH3P Z3P DONE Z3N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH4N Z4P DONEB Z4N VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMH4P Z4P DONE Z4N VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Z PULL-DOWNS
* With every bias off the z nodes were held only by leakage, near 0.2 V at ff and -40 C, and two
* mismatch samples there found no initial operating point. The l=1 devices leak less into z
* while EN is high.
XMZ1P Z1P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ1N Z1N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ2P Z2P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ2N Z2N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ3P Z3P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ3N Z3N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ4P Z4P ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMZ4N Z4N ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* KICK SINKS
* The kick draws charge from z1+, z2+ and z4- in the ratio 1 : 2/3 : 2/3, near cos(0), cos(45) and
* cos(135) degrees, so it puts the ring into its -45 degree mode at one instant. A kick on z1+ alone
* put half its energy into the -135 degree mode, whose decay showed as an envelope of 111 mV at ss.
XMK1 Z1P FIRE KS1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ two in series, as the pulse delay's stack
XMK2 KS1 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3 Z2P FIRE KS2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ three in series, 2/3 of the current
XMK4 KS2 VDD KS3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK5 KS3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK6 Z4N FIRE KS4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK7 KS4 VDD KS5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK8 KS5 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
