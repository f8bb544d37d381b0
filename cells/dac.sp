.subckt dac CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 EN IREF ISEC1 ISEC2 ISEC3 ISEC4 IFIX1 IFIX2 IFIX3 IFIX4 IDET IOTA ISLC VCM VSETP VSETN VDD VSS

* ENABLE
XMENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFN IREF ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFC CORE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFP PUNIT EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMOFFS PSTRING EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* REFERENCE AND FIXED SINKS
XMREF IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA, Vov near 0.1 V
XMFIX1 IFIX1 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFIX2 IFIX2 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFIX3 IFIX3 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFIX4 IFIX4 IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDET IDET IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOTA IOTA IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLC ISLC IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSTR PSTRING IREF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUNIT PUNIT IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=8 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 0.25 uA, widened for the narrow-width effect

* SETPOINT STRING
XMPSD PSTRING PSTRING VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPSO VSETP PSTRING VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA into the string
* R_set is 6 units (70.7 kOhm), R_bottom is 31 units, so VCM sits at 34 units
XRSP1 VSETP SP1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRSP2 SP1 SP2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRSP3 SP2 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRSN1 VCM SN1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRSN2 SN1 SN2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRSN3 SN2 VSETN VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB1 VSETN RB1 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB2 RB1 RB2 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB3 RB2 RB3 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB4 RB3 RB4 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB5 RB4 RB5 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB6 RB5 RB6 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB7 RB6 RB7 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB8 RB7 RB8 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB9 RB8 RB9 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB10 RB9 RB10 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB11 RB10 RB11 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB12 RB11 RB12 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB13 RB12 RB13 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB14 RB13 RB14 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB15 RB14 RB15 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB16 RB15 RB16 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB17 RB16 RB17 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB18 RB17 RB18 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB19 RB18 RB19 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB20 RB19 RB20 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB21 RB20 RB21 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB22 RB21 RB22 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB23 RB22 RB23 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB24 RB23 RB24 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB25 RB24 RB25 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB26 RB25 RB26 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB27 RB26 RB27 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB28 RB27 RB28 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB29 RB28 RB29 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB30 RB29 RB30 VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XRB31 RB30 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=10.87
XCSP VSETP VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ quiets the string against gate kickback
XCCM VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XCSN VSETN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* UNIT BIAS
* 25 units of 10 nA each. Small units keep PUNIT near 3 pF, so the array settles within a few
* microseconds of enable, at the cost of unit matching.
XPD1 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD2 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD3 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD4 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD5 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD6 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD7 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD8 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD9 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD10 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD11 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD12 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD13 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD14 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD15 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD16 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD17 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD18 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD19 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD20 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD21 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD22 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD23 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD24 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPD25 PUNIT PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* OFFSET OF 24 LSB
XPO1 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO2 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO3 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO4 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO5 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO6 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO7 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO8 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO9 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO10 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO11 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO12 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO13 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO14 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO15 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO16 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO17 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO18 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO19 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO20 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO21 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO22 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO23 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPO24 CORE PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 0
XSW0 BIT0 CODE0 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB0_1 BIT0 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 1
XSW1 BIT1 CODE1 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1_1 BIT1 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB1_2 BIT1 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 2
XSW2 BIT2 CODE2 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2_1 BIT2 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2_2 BIT2 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2_3 BIT2 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB2_4 BIT2 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 3
XSW3 BIT3 CODE3 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_1 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_2 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_3 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_4 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_5 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_6 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_7 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB3_8 BIT3 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 4
XSW4 BIT4 CODE4 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_1 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_2 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_3 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_4 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_5 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_6 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_7 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_8 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_9 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_10 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_11 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_12 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_13 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_14 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_15 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB4_16 BIT4 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 5
XSW5 BIT5 CODE5 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_1 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_2 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_3 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_4 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_5 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_6 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_7 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_8 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_9 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_10 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_11 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_12 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_13 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_14 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_15 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_16 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_17 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_18 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_19 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_20 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_21 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_22 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_23 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_24 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_25 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_26 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_27 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_28 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_29 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_30 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_31 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB5_32 BIT5 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* BIT 6
XSW6 BIT6 CODE6 CORE VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_1 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_2 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_3 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_4 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_5 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_6 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_7 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_8 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_9 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_10 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_11 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_12 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_13 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_14 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_15 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_16 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_17 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_18 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_19 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_20 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_21 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_22 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_23 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_24 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_25 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_26 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_27 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_28 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_29 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_30 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_31 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_32 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_33 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_34 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_35 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_36 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_37 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_38 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_39 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_40 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_41 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_42 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_43 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_44 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_45 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_46 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_47 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_48 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_49 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_50 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_51 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_52 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_53 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_54 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_55 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_56 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_57 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_58 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_59 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_60 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_61 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_62 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_63 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPB6_64 BIT6 PUNIT VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SECTION MIRROR
XMCORE CORE CORE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 40 um2 each for 1% matching
XMSEC1 ISEC1 CORE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSEC2 ISEC2 CORE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSEC3 ISEC3 CORE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSEC4 ISEC4 CORE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
