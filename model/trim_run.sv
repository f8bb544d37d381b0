// Trim search on the real-number model, from enable to DONE.

`timescale 1ns / 1ps

module trim_run;

  localparam real CLK32K_HALF_NS = 15258.789;     // 32.768 kHz
  localparam int MID_CODE = 64;

  logic clk32k = 1'b0;
  logic rst_n = 1'b1;
  logic en = 1'b1;
  logic trim = 1'b1;
  logic slice;
  logic done;
  logic [6:0] code;
  real f_khz, amp_mv;

  dunring_trim logic_under_test (
    .clk32k(clk32k), .rst_n(rst_n), .en(en), .trim(trim), .slice(slice),
    .code_in(7'(MID_CODE)), .code(code), .done(done)
  );

  dunring_model ring (.en(en), .code(code), .slice(slice), .f_khz(f_khz), .amp_mv(amp_mv));

  always #(CLK32K_HALF_NS * 1ns) clk32k = ~clk32k;

  // SEQUENCE
  // The inputs fall after time zero, so the asynchronous reset sees an edge in Icarus.
  initial begin
    #1 begin rst_n = 1'b0; en = 1'b0; trim = 1'b0; end
    #(3us) rst_n = 1'b1;
    #(7us) begin en = 1'b1; trim = 1'b1; end
    fork
      wait (done);
      #(60ms);
    join_any
    if (done !== 1'b1) begin
      $display("trim_run: no DONE within 60 ms");
      $fatal(1);
    end
    #(200us);
    $display("MODEL code %0d f_khz %.4f amp_mv %.3f vctl_v %.4f t_done_ms %.3f",
             code, f_khz, amp_mv, ring.vctl_v, $realtime / 1ms);
    $display("MODEL mid_code %0d f_khz %.4f", MID_CODE, ring.frequency_at(7'(MID_CODE)));
    $display("MODEL loop pm_deg %.3f crossover_khz %.4f settled_vctl_v %.4f",
             ring.phase_margin_deg(f_khz), ring.crossover_khz(f_khz), ring.settled_vctl());
    for (int c = 0; c < 128; c++)
      $display("MODEL curve %0d %.4f", c, ring.frequency_at(7'(c)));
    $finish;
  end

endmodule
