// Trim logic behind one input and one output vector, as ngspice's d_cosim needs.
`timescale 1ns / 1ps

module dunring_trim_cosim (
  input  logic [11:0] din,  // {clk32k, rst_n, en, trim, slice, code_in[6:0]}
  output logic [7:0]  dout  // {done, code[6:0]}
);

  dunring_trim trim_logic (
    .clk32k  (din[11]),
    .rst_n   (din[10]),
    .en      (din[9]),
    .trim    (din[8]),
    .slice   (din[7]),
    .code_in (din[6:0]),
    .code    (dout[6:0]),
    .done    (dout[7])
  );

endmodule
