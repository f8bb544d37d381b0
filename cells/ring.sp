.subckt ring OUT1P OUT1N OUT2P OUT2N OUT3P OUT3N OUT4P OUT4N Z1P Z1N Z2P Z2N Z3P Z3N Z4P Z4N VCTL VCM ISEC1 ISEC2 ISEC3 ISEC4 IFIX1 IFIX2 IFIX3 IFIX4 VDD VSS

* SECTIONS
* Section 1 takes out4 crossed, which closes the ring with an inversion.
x1 OUT4N OUT4P OUT1P OUT1N Z1P Z1N VCTL VCM ISEC1 IFIX1 VDD VSS vdba
x2 OUT1P OUT1N OUT2P OUT2N Z2P Z2N VCTL VCM ISEC2 IFIX2 VDD VSS vdba
x3 OUT2P OUT2N OUT3P OUT3N Z3P Z3N VCTL VCM ISEC3 IFIX3 VDD VSS vdba
x4 OUT3P OUT3N OUT4P OUT4N Z4P Z4N VCTL VCM ISEC4 IFIX4 VDD VSS vdba

* WIRING
C1P OUT1P VSS 4f $ est. wire load
C1N OUT1N VSS 4f $ est. wire load
C2P OUT2P VSS 4f $ est. wire load
C2N OUT2N VSS 4f $ est. wire load
C3P OUT3P VSS 4f $ est. wire load
C3N OUT3N VSS 4f $ est. wire load
C4P OUT4P VSS 8f $ est. wire load
C4N OUT4N VSS 8f $ est. wire load
.ends ring
