.include dunring_core.sp

.subckt dunring VDD VSS IREF EN CLK32K RST_N TRIM
+ CODE_IN6 CODE_IN5 CODE_IN4 CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0
+ CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0 DONE
+ OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N SLICE

* ANALOG CORE
xcore VDD VSS IREF EN CODE6 CODE5 CODE4 CODE3 CODE2 CODE1 CODE0
+ OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N SLICE dunring_core

* LOGIC INPUTS
xbclk CLK32K VSS VSS VDD VDD clk_l sky130_fd_sc_hd__buf_1
xbrst RST_N VSS VSS VDD VDD rst_n_l sky130_fd_sc_hd__buf_1
xben EN VSS VSS VDD VDD en_l sky130_fd_sc_hd__buf_1
xbtrim TRIM VSS VSS VDD VDD trim_l sky130_fd_sc_hd__buf_1
xbslice SLICE VSS VSS VDD VDD slice_l sky130_fd_sc_hd__buf_1
xbin6 CODE_IN6 VSS VSS VDD VDD code_in6_l sky130_fd_sc_hd__buf_1
xbin5 CODE_IN5 VSS VSS VDD VDD code_in5_l sky130_fd_sc_hd__buf_1
xbin4 CODE_IN4 VSS VSS VDD VDD code_in4_l sky130_fd_sc_hd__buf_1
xbin3 CODE_IN3 VSS VSS VDD VDD code_in3_l sky130_fd_sc_hd__buf_1
xbin2 CODE_IN2 VSS VSS VDD VDD code_in2_l sky130_fd_sc_hd__buf_1
xbin1 CODE_IN1 VSS VSS VDD VDD code_in1_l sky130_fd_sc_hd__buf_1
xbin0 CODE_IN0 VSS VSS VDD VDD code_in0_l sky130_fd_sc_hd__buf_1

* TRIM LOGIC
* The bridges switch at half the supply with no band between, because an unknown
* input reaches Icarus as x, and 0 to x to 1 is two rising edges there.
* The logic's 1 ns output delay covers the kit flip-flop's clock to Q (0.3 ns at tt,
* 0.6 ns at ss in the kit's Liberty), which the RTL leaves out. The input bridges add
* only 10 ps, because the kit buffers ahead of them already carry the input delay.
ainputs [clk_l rst_n_l en_l trim_l slice_l code_in6_l code_in5_l code_in4_l code_in3_l
+ code_in2_l code_in1_l code_in0_l] [clk_d rst_n_d en_d trim_d slice_d code_in6_d code_in5_d
+ code_in4_d code_in3_d code_in2_d code_in1_d code_in0_d] logic_in
atrim [clk_d rst_n_d en_d trim_d slice_d code_in6_d code_in5_d code_in4_d code_in3_d
+ code_in2_d code_in1_d code_in0_d] [done_d code6_d code5_d code4_d code3_d code2_d code1_d
+ code0_d] trim_logic
aoutputs [done_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] [done_l code6_l code5_l
+ code4_l code3_l code2_l code1_l code0_l] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model trim_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dunring_trim.vvp"] delay=1n
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n $ a kit gate's edge

* LOGIC OUTPUTS
xbdone done_l VSS VSS VDD VDD DONE sky130_fd_sc_hd__buf_1
xbcode6 code6_l VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_1
xbcode5 code5_l VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_1
xbcode4 code4_l VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_1
xbcode3 code3_l VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_1
xbcode2 code2_l VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_1
xbcode1 code1_l VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_1
xbcode0 code0_l VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_1
.ends dunring
