`timescale 1ns/1ps

module dunring_trim_reset;

  localparam real CLOCK_HALF_NS = 1.0e9 / 32768.0 / 2.0;
  localparam real SLICE_HALF_NS = 5000.0;

  // Every input is known from time zero. RST_N, EN and TRIM start high so
  // that the reset arrives as a falling edge on every asynchronous clear.
  logic       clk32k  = 1'b0;
  logic       slice   = 1'b0;
  logic       rst_n   = 1'b1;
  logic       en      = 1'b1;
  logic       trim    = 1'b1;
  logic [6:0] code_in = 7'd93;
  logic [6:0] code;
  logic       done;
  logic [7:0] unknown = '0;  // output bits seen as X or Z, DONE on top
  bit         clocks_on = 1'b0;

  dunring_trim dut (
    .clk32k(clk32k), .rst_n(rst_n), .en(en), .trim(trim), .slice(slice),
    .code_in(code_in), .code(code), .done(done)
  );

  always #(CLOCK_HALF_NS) if (clocks_on) clk32k = ~clk32k;
  always #(SLICE_HALF_NS) if (clocks_on) slice = ~slice;

  task automatic sample(input string when);
    logic [7:0] outputs;
    outputs = {done, code};
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!unknown[i]) $display("unknown output bit %0d %s", i, when);
        unknown[i] = 1'b1;
      end
  endtask

  initial begin
    // RESET WITH CLOCKS STOPPED
    #100 rst_n = 1'b0;
    #1 sample("in reset before any clock");
    en = 1'b0;
    #1 sample("in reset with EN low");
    trim = 1'b0;
    #1 sample("in reset with TRIM low");
    en   = 1'b1;
    trim = 1'b1;
    #1 sample("in reset with EN and TRIM high");

    // RESET WITH CLOCKS RUNNING
    clocks_on = 1'b1;
    repeat (3) @(posedge clk32k);
    #1 sample("in reset with clocks running");

    // RELEASE
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #1 sample("at release");
    repeat (30) begin
      @(posedge clk32k);
      #1 sample("while searching");
    end
    trim = 1'b0;
    #1 sample("with TRIM low after reset");
    repeat (3) @(posedge clk32k);
    #1 sample("with TRIM low after reset");

    // RELEASE WITH THE RING STOPPED
    clocks_on = 1'b0;
    #1000 rst_n = 1'b0;
    trim = 1'b1;
    #1000 rst_n = 1'b1;
    clocks_on = 1'b1;
    #1 sample("with the ring stopped");
    force slice = 1'b0;
    repeat (200) @(posedge clk32k);
    #1 sample("after a window with the ring stopped");
    release slice;

    $display("reset_unknown = %0d", $countones(unknown));
    $finish;
  end

endmodule
