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

  // Flags each output bit, DONE on top, seen as X or Z, and names it once.
  task automatic mark_unknown(input logic [7:0] outputs, input string when, inout logic [7:0] seen);
    for (int i = 0; i < 8; i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        if (!seen[i]) $display("unknown output bit %0d %s", i, when);
        seen[i] = 1'b1;
      end
  endtask

  // SHORT RESET WITH EN AND TRIM LOW
  // A second instance starts with EN and TRIM low and takes a RST_N pulse
  // shorter than a reference period, before the first reference edge, with
  // EN and TRIM rising inside the pulse. None of its search clears sees a
  // falling edge.
  logic       short_clk32k = 1'b0;
  logic       short_slice  = 1'b0;
  logic       short_rst_n  = 1'b1;
  logic       short_en     = 1'b0;
  logic       short_trim   = 1'b0;
  logic [6:0] short_code;
  logic       short_done;
  logic [7:0] short_unknown = '0;

  dunring_trim short_dut (
    .clk32k(short_clk32k), .rst_n(short_rst_n), .en(short_en), .trim(short_trim),
    .slice(short_slice), .code_in(7'd64), .code(short_code), .done(short_done)
  );

  initial begin
    #7200;
    forever #(CLOCK_HALF_NS) short_clk32k = ~short_clk32k;
  end
  always #(SLICE_HALF_NS) short_slice = ~short_slice;

  task automatic short_sample(input string when);
    mark_unknown({short_done, short_code}, {when, " (short reset)"}, short_unknown);
  endtask

  initial begin
    #3000 short_rst_n = 1'b0;
    #1 short_sample("in a short reset with EN and TRIM low");
    #1999 short_en = 1'b1;
    short_trim = 1'b1;
    #1 short_sample("in a short reset after EN and TRIM rise");
    #1999 short_rst_n = 1'b1;
    #1 short_sample("at release of a short reset");
    repeat (40) begin
      @(posedge short_clk32k);
      #1 short_sample("after a short reset");
    end
  end

  task automatic sample(input string when);
    mark_unknown({done, code}, when, unknown);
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

    $display("reset_unknown = %0d", $countones(unknown) + $countones(short_unknown));
    $finish;
  end

endmodule
