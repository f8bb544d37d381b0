`timescale 1ns/1ps

module dunring_trim_tb;

  localparam real CLOCK_PERIOD_NS = 1.0e9 / 32768.0;
  localparam real COUNTS_PER_KHZ  = 128.0 / 32.768;
  localparam int  TARGET          = 391;
  localparam int  SEARCH_MIN      = 1070;  // raise of EN and TRIM to DONE, in reference cycles
  localparam int  SEARCH_MAX      = 1078;
  localparam int  HISTORY         = 1024;

  // DUT AND RING
  logic       clk32k  = 1'b0;
  logic       rst_n   = 1'b1;
  logic       en      = 1'b1;
  logic       trim    = 1'b1;
  logic       ring_alive = 1'b1;  // cleared to stop the ring with EN still high
  logic [6:0] code_in = 7'd0;
  logic       slice;
  logic [6:0] code;
  logic       done;
  real        f_khz;
  real        amp_mv;

  dunring_model ring (
    .en(en & ring_alive), .code(code), .slice(slice), .f_khz(f_khz), .amp_mv(amp_mv)
  );

  dunring_trim dut (
    .clk32k(clk32k), .rst_n(rst_n), .en(en), .trim(trim), .slice(slice),
    .code_in(code_in), .code(code), .done(done)
  );

  // CHECKS
  int    failures = 0;
  int    checks   = 0;
  string test_case;
  int    seed;
  int    first_seed;
  real   fixed_khz;
  bit    fixed_ring;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL %t: %s", $realtime, what);
    end
  endtask

  // REFERENCE CLOCK
  // The first edge falls at a seeded random time, so every run meets the ring
  // at another phase.
  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    first_seed = seed;
    #($urandom(seed) % 30000);
    forever #(CLOCK_PERIOD_NS / 2.0) clk32k = ~clk32k;
  end

  // REFERENCE COUNT
  // Slicer edges are counted here without any crossing. The trim logic's
  // snapshot at edge k holds the count two edges earlier, so the expected
  // window count is taken from the history at those edges.
  int unsigned slice_edges = 0;
  int unsigned history [HISTORY];
  int unsigned cycle = 0;
  int unsigned window_open;
  bit          monitor_on = 1'b0;

  always @(posedge slice) slice_edges <= slice_edges + 1;

  // SEARCH REFERENCE
  int         reference_bit;
  logic [6:0] reference_trial;
  logic [6:0] reference_found;
  logic [6:0] reference_final;
  int         reference_kept;
  bit         reference_last;
  bit         reference_done;
  int         windows;
  int         zero_windows;
  int         partial_windows;

  function automatic int distance(input int count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  task automatic restart_reference();
    reference_bit   = 6;
    reference_trial = 7'b1000000;
    reference_found = 7'd0;
    reference_final = 7'd0;
    reference_kept  = TARGET;
    reference_last  = 1'b0;
    reference_done  = 1'b0;
  endtask

  task automatic close_window(input int unsigned last_cycle);
    int         expected;
    int         got;
    int         count;
    logic [6:0] decided;
    real        ideal;

    expected = history[(last_cycle - 2) % HISTORY] - history[(window_open - 2) % HISTORY];
    got      = dut.window_count;
    windows++;
    check(got >= expected - 1 && got <= expected + 1,
          $sformatf("window count %0d against %0d edges", got, expected));
    if (expected == 0) begin
      zero_windows++;
      check(got == 0, $sformatf("dead ring reads %0d", got));
    end
    if (fixed_ring && ring_alive) begin
      ideal = fixed_khz * COUNTS_PER_KHZ;
      check(got >= ideal - 1.0 && got <= ideal + 1.0,
            $sformatf("window count %0d at %.1f kHz, %.2f expected", got, fixed_khz, ideal));
    end
    if (!ring_alive && expected > 0 && expected < fixed_khz * COUNTS_PER_KHZ - 2.0)
      partial_windows++;

    // Follow the search with the trim logic's own reading when it is within
    // one count, so that a legal rounding does not send the two apart.
    count = (got >= expected - 1 && got <= expected + 1) ? got : expected;
    check(code === reference_trial,
          $sformatf("code %0d during the window, trial %0d", code, reference_trial));
    if (!reference_last) begin
      decided = (count > TARGET) ? reference_trial & ~(7'd1 << reference_bit) : reference_trial;
      if (count <= TARGET) reference_kept = count;
      if (reference_bit == 0) begin
        reference_found = decided;
        reference_trial = (decided == 7'd127) ? 7'd127 : decided + 7'd1;
        reference_last  = 1'b1;
      end else begin
        reference_trial = decided | (7'd1 << (reference_bit - 1));
        reference_bit--;
      end
    end else begin
      reference_final = (distance(count) < distance(reference_kept)) ? reference_trial
                                                                    : reference_found;
      reference_done  = 1'b1;
    end
  endtask

  always @(posedge clk32k) begin
    history[cycle % HISTORY] = slice_edges;
    if (monitor_on) begin
      check((^{code, done}) !== 1'bx, "outputs known");
      if (dut.search_rst_n && dut.phase == 2'd1 && dut.timer == 8'd0) window_open = cycle;
      else if (dut.search_rst_n && dut.phase == 2'd2 && dut.timer == 8'd0) close_window(cycle);
    end
    cycle++;
  end

  // A drop shorter than a cycle restarts the search too.
  always @(negedge rst_n or negedge en or negedge trim) restart_reference();

  always @(posedge done)
    if (monitor_on) begin
      check(reference_done, "DONE only after the last window");
      #1 check(code === reference_final,
               $sformatf("found code %0d, reference %0d", code, reference_final));
    end

  // STEPS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk32k);
    #1;
  endtask

  task automatic expect_idle(input string when);
    check(done === 1'b0, {"DONE low ", when});
    check(code === code_in, $sformatf("CODE %0d follows CODE_IN %0d %s", code, code_in, when));
  endtask

  // Holds the search off for a number of cycles, moving CODE_IN and checking
  // that CODE follows it.
  task automatic hold_off(input int count, input string when);
    repeat (count) begin
      code_in = $urandom(seed);
      #1 expect_idle(when);
      cycles(1);
      expect_idle(when);
    end
  endtask

  // Waits for DONE, and checks the time from the last rise of EN, TRIM or
  // RST_N (search_start) so that a resumed search would show as too short.
  int unsigned search_start;

  always @(posedge rst_n or posedge en or posedge trim) search_start = cycle;

  task automatic run_search(input string what, output logic [6:0] found);
    int taken;
    taken = cycle - search_start;
    while (done !== 1'b1 && taken < SEARCH_MAX + 20) begin
      check(done === 1'b0, {"DONE low during ", what});
      @(posedge clk32k);
      #1 taken = cycle - search_start;
    end
    check(taken >= SEARCH_MIN && taken <= SEARCH_MAX,
          $sformatf("%s took %0d cycles", what, taken));
    found = code;
  endtask

  // Reset, EN and TRIM start high and fall together, because a level held low
  // from time zero never triggers an asynchronous reset in simulation.
  task automatic start_up();
    code_in = $urandom(seed);
    #5;
    rst_n = 1'b0;
    en    = 1'b0;
    trim  = 1'b0;
    #1 expect_idle("in reset");
    #(1000 + $urandom(seed) % 50000);
    rst_n = 1'b1;
    monitor_on = 1'b1;
    restart_reference();
    cycles(5);
    expect_idle("with TRIM low");
  endtask

  task automatic expect_found(input logic [6:0] found, input logic [6:0] first, input string what);
    check(done === 1'b1, {"DONE after ", what});
    check(found === first, $sformatf("%s found %0d, first search %0d", what, found, first));
  endtask

  // CASES
  task automatic fixed_case();
    logic [6:0] found;
    logic [6:0] expected;

    start_up();
    en   = 1'b1;
    trim = 1'b1;
    run_search("search", found);
    expected = (fixed_khz * COUNTS_PER_KHZ < TARGET) ? 7'd127 : 7'd0;
    check(found === expected, $sformatf("flat ring at %.0f kHz found %0d", fixed_khz, found));
    repeat (50) begin
      cycles(1);
      check(done === 1'b1 && code === found, "DONE and CODE held");
    end
    check(windows == 8, $sformatf("%0d windows", windows));
  endtask

  task automatic stop_case();
    logic [6:0] found;

    start_up();
    en   = 1'b1;
    trim = 1'b1;
    wait (windows == 2);
    wait (dut.phase == 2'd2);
    cycles(5 + $urandom(seed) % 110);
    ring_alive = 1'b0;
    run_search("search with a stopped ring", found);
    check(partial_windows == 1, $sformatf("%0d windows cut short", partial_windows));
    check(zero_windows >= 4, $sformatf("%0d dead windows", zero_windows));
  endtask

  task automatic sequence_case();
    logic [6:0] first;
    logic [6:0] found;

    start_up();

    // full search
    en   = 1'b1;
    trim = 1'b1;
    run_search("first search", first);
    check(done === 1'b1, "DONE after the first search");

    // The model takes up a new code on its next 0.5 us step.
    #1000;
    check(f_khz >= 98.0 && f_khz <= 102.0,
          $sformatf("trimmed ring at %.2f kHz, code %0d", f_khz, first));
    $display("trimmed code %0d at %.3f kHz", first, f_khz);
    repeat (100) begin
      cycles(1);
      check(done === 1'b1 && code === first, "DONE and CODE held");
    end

    // TRIM falls after DONE and rises again
    trim = 1'b0;
    #1 expect_idle("at once after TRIM falls");
    hold_off(40, "while TRIM is low");
    trim = 1'b1;
    #1 expect_idle("as TRIM rises");
    run_search("search after TRIM returns", found);
    expect_found(found, first, "search after TRIM returns");

    // EN falls mid-search with TRIM high
    trim = 1'b0;
    cycles(3);
    trim = 1'b1;
    cycles(100 + $urandom(seed) % 900);
    en = 1'b0;
    #1 expect_idle("at once after EN falls");
    hold_off(1 + $urandom(seed) % 60, "while EN is low");
    en = 1'b1;
    run_search("search after EN returns", found);
    expect_found(found, first, "search after EN returns");

    // EN falls for less than a cycle
    trim = 1'b0;
    cycles(3);
    trim = 1'b1;
    cycles(100 + $urandom(seed) % 900);
    en = 1'b0;
    #1 expect_idle("at once after a short EN drop");
    #5000 en = 1'b1;
    #1 check(done === 1'b0, "DONE low after a short EN drop");
    run_search("search after a short EN drop", found);
    expect_found(found, first, "search after a short EN drop");

    // TRIM falls mid-search
    trim = 1'b0;
    cycles(3);
    trim = 1'b1;
    cycles(100 + $urandom(seed) % 900);
    trim = 1'b0;
    #1 expect_idle("at once after TRIM falls mid-search");
    hold_off(1 + $urandom(seed) % 60, "while TRIM is low mid-search");
    trim = 1'b1;
    run_search("search after TRIM returns mid-search", found);
    expect_found(found, first, "search after TRIM returns mid-search");

    // TRIM falls for less than a cycle
    trim = 1'b0;
    cycles(3);
    trim = 1'b1;
    cycles(100 + $urandom(seed) % 900);
    trim = 1'b0;
    #1 expect_idle("at once after a short TRIM drop");
    #5000 trim = 1'b1;
    run_search("search after a short TRIM drop", found);
    expect_found(found, first, "search after a short TRIM drop");

    // RST_N mid-search
    trim = 1'b0;
    cycles(3);
    trim = 1'b1;
    cycles(100 + $urandom(seed) % 900);
    rst_n = 1'b0;
    #1 expect_idle("at once in reset");
    #(1000 + $urandom(seed) % 100000);
    expect_idle("in reset");
    rst_n = 1'b1;
    run_search("search after reset", found);
    expect_found(found, first, "search after reset");

    // EN falls after DONE
    en = 1'b0;
    #1 expect_idle("at once after EN falls after DONE");
    hold_off(20, "while EN is low after DONE");
    en = 1'b1;
    run_search("search after EN returns after DONE", found);
    expect_found(found, first, "search after EN returns after DONE");
  endtask

  initial begin
    $timeformat(-6, 1, " us", 12);
    if (!$value$plusargs("case=%s", test_case)) test_case = "sequence";
    fixed_ring = $value$plusargs("ring_khz=%f", fixed_khz);
    windows         = 0;
    zero_windows    = 0;
    partial_windows = 0;

    if (test_case == "ring")          fixed_case();
    else if (test_case == "stop")     stop_case();
    else if (test_case == "sequence") sequence_case();
    else                              check(1'b0, {"unknown case ", test_case});

    $display("case %s, seed %0d: %0d checks", test_case, first_seed, checks);
    $display("failures = %0d", failures);
    $finish;
  end

  // A hung run fails rather than passing silently.
  initial begin
    #2s;
    check(1'b0, "time limit");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
