* PIN LOADS
cl1p out1p 0 5p
cl1n out1n 0 5p
cl2p out2p 0 5p
cl2n out2n 0 5p
cl3p out3p 0 5p
cl3n out3n 0 5p
cl4p out4p 0 5p
cl4n out4n 0 5p

* SLICE INTO A KIT FLIP-FLOP, divide by two as a load
xff slice ffd en 0 0 vdd vdd ffq sky130_fd_sc_hd__dfrtp_1
xinv ffq 0 0 vdd vdd ffd sky130_fd_sc_hd__inv_1
