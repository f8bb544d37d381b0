.subckt slicer INP INN OUT ISLC VDD VSS

* BIAS
XMB1 ISLC ISLC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB2 ISLC ISLC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMTAIL TAIL ISLC VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 0.5 uA

* INPUT PAIR
XMIP A INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small to load the ring lightly
XMIN B INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* HYSTERESIS LOAD
XMDA A A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMDB B B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMXA A B VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ ratio 1.2 sets about 10 mV of hysteresis
XMXB B A VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=2 ad=0.348 as=0.348 pd=2.98 ps=2.98

* OUTPUT STAGE
* Both load currents are compared, because the latched side's diode carries no current.
* Sampling one diode alone would trip near zero input and lose the hysteresis.
XMGA X A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half the load current
XMGB M B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMD M M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMMO X M VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFER
XMI1P Y X VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long to limit shoot-through on the slow X edge
XMI1N Y X VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMI2P OUT Y VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N OUT Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
