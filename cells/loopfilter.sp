.subckt loopfilter VDET VREP PIN VCTL STAGE1 PRE EN VCM ISEC IOTA VDD VSS

* PI NETWORK
XRIN VDET PIN VSS sky130_fd_pr__res_high_po w=0.35 l=3336 $ 3.6 MOhm, scaled with the detector slope, fast enough for the start at ff and high codes
XRZ VCTL PZ VSS sky130_fd_pr__res_high_po w=0.35 l=4000 $ 4 MOhm, zero at 5 kHz with 8 pF
XCZ VCTL PZ sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8 $ 0.12 pF, rolls the proportional path off above 300 kHz against the detector's ripple
XCI1 PZ PIN sky130_fd_pr__cap_mim_m3_1 w=45.3 l=45.3 $ 8 pF in two, the integral path that ends the start-up overshoot
XCI2 PZ PIN sky130_fd_pr__cap_mim_m3_1 w=45.3 l=45.3

* PRESET
* While PRE is high the OTA follows VREP and the capacitor's far plate sits on VPRE, its own
* buffered level, so VCM carries none of the charging current.
XMIP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 against leakage at ff
XMIN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMFN VCTL PRE PIN VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ l=0.5 for leakage into PIN
XMFP VCTL PREB PIN VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPN PZ PRE VPRE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ both polarities for the whole PZ range
XMPP PZ PREB VPRE VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET LEVEL
* VP is 2 uA into 185 kOhm, which tracks VCM (1 uA into 400 kOhm) and sits about 30 mV below it.
* The proportional step at release adds to it while the amplitude is still low. A higher preset
* overshot at ff and high codes, where VCTL settles near -110 mV, and a lower one slowed the start
* at ss, 85 C and code 0, where it settles near +80 mV. An nfet follower buffers it against the capacitor's charging
* current, and the diode XMVD above VP cancels the follower's gate-source drop. All of it
* draws current only while PRE is high.
XMV1 PV1 IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMV2 PV1 IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVS VG PREB PV1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PRE gate, wide for little drop
XMVD VG VG VP VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ level shift, 20 kOhm at 2 uA
XRV1 VP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=370
XRV2 VP VSS VSS sky130_fd_pr__res_high_po w=0.35 l=370
XMVF VDD VG VF VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMVD at the same 2 uA
XRVF VF VPRE VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, keeps the OTA follower stable against 10 pF and the detector's pole on VREP
XMW1 PV2 IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMW2 PV2 IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMWS NW PREB PV2 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMWD NW NW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMWO VF NW VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ follower sink, 2 uA

* UPPER CLAMP
* XMCR1 and XMCR2 copy the -gm steering pair fully steered, one section unit each, so CS sits
* where the pair's common source does at full steering. Two diode drops below it, the clamp
* turns on near VCM plus the full steering voltage, and follows it over the corners.
XMCT1 CS ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ section unit
XMCT2 CS ISEC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR1 VSS VCM CS CS sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ as XMR2 in the section
XMCR2 VSS VCM CS CS sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMCD1 CX1 CX1 CS CS sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMCD2 CX2 CX2 CX1 CX1 sky130_fd_pr__pfet_01v8_lvt w=0.75 l=5 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
XMCS CX2 CB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 25 nA, a tenth of the replica's tail
XMCH VSS CX2 VCTL VCTL sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ own well on VCTL, short so its gate adds little load to the OTA

* RESET WHILE EN IS LOW
* Both plates of the integrator and VCTL go to VSS, so every wake starts from the preset.
XMEP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMEN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRI PIN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, its leakage lands on PIN
XMRZ PZ ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMRC VCTL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* INTEGRATOR HOLD ON THE UPPER CLAMP
* Once the clamp takes the OTA's output, PIN would drift toward VDET and charge the integrator
* for as long as the amplitude stays low. STAGE1 falls when the output stage turns off, SAT then
* rises and XMSW ties PIN to VREP, so the integrator holds what it has. In normal operation PIN
* equals VREP, and the switch carries no current.
XMSP SAT IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA
XMSN SAT STAGE1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the OTA's output device, trips near a tenth of its current
XMSR SAT ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMSW PIN SAT VREP VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* LOWER CLAMP
XMCL VDD CB VCTL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 150 times the diode's W/L
XMBP CB IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 50 nA
XMBN CB CB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends
