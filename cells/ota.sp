.subckt ota INP INN OUT STAGE1 IOTA VDD VSS

* BIAS
XM1 IOTA IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1 uA from IOTA
XM2 tail IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ tail, 1 uA

* INPUT PAIR
XM3 dm INN tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ 288 um2, the offset is read as amplitude
XM4 STAGE1 INP tail tail sky130_fd_pr__pfet_01v8_lvt w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58

* MIRROR
* Each mirror device sits on a triode foot gated from dm. The output stage repeats
* the same stack twice, so it matches the mirror for zero systematic offset and
* its foot caps the sink current near 2 uA, which the VCTL clamp can overcome.
* The mirror stays lvt: an nfet_01v8 mirror matches better but lifts dm far enough
* to push the lvt pair into triode at ff.
XM5 dm dm fa VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 36 um2 for offset
XM6 fa dm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM7 STAGE1 dm fb VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58
XM8 fb dm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=12 ad=0.87 as=0.87 pd=6.58 ps=6.58

* OUTPUT STAGE
XM9 OUT IOTA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ load, 1 uA
XM10 OUT STAGE1 fc VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM11 fc dm VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* COMPENSATION
XR1 OUT cz VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ 290 kOhm, puts the zero ahead of the mirror's pole
XC1 cz STAGE1 sky130_fd_pr__cap_mim_m3_1 w=35.8 l=35.8 $ 2.5 pF, for the amplitude loop's phase at 30 to 50 kHz
.ends
