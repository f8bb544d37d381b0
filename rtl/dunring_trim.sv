// Successive-approximation trim of the ring's DAC code against the 32.768 kHz reference.
module dunring_trim (
  input  logic       clk32k,
  input  logic       rst_n,
  input  logic       en,
  input  logic       trim,
  input  logic       slice,
  input  logic [6:0] code_in,
  output logic [6:0] code,
  output logic       done
);

  localparam logic [10:0] TARGET        = 11'd391;  // 100.1 kHz over 128 cycles
  localparam logic [4:0]  WAIT_CYCLES   = 5'd16;
  localparam logic [4:0]  SETTLE_CYCLES = 5'd4;
  localparam logic [7:0]  WINDOW_CYCLES = 8'd128;

  function automatic logic [10:0] gray_to_binary(input logic [10:0] gray);
    logic [10:0] binary;
    binary[10] = gray[10];
    binary[9]  = ^gray[10:9];
    binary[8]  = ^gray[10:8];
    binary[7]  = ^gray[10:7];
    binary[6]  = ^gray[10:6];
    binary[5]  = ^gray[10:5];
    binary[4]  = ^gray[10:4];
    binary[3]  = ^gray[10:3];
    binary[2]  = ^gray[10:2];
    binary[1]  = ^gray[10:1];
    binary[0]  = ^gray[10:0];
    return binary;
  endfunction

  function automatic logic [10:0] distance(input logic [10:0] count);
    return (count > TARGET) ? count - TARGET : TARGET - count;
  endfunction

  // RING DOMAIN RESET
  logic [1:0] slice_reset;
  logic       slice_rst_n;

  always_ff @(posedge slice or negedge rst_n)
    if (!rst_n) slice_reset <= 2'b00;
    else        slice_reset <= {slice_reset[0], 1'b1};

  assign slice_rst_n = slice_reset[1];

  // RING CYCLE COUNTER
  // The Gray value is registered on its own so that exactly one bit of what the
  // reference domain samples moves on each slicer edge.
  logic [10:0] ring_binary;
  logic [10:0] ring_gray;
  logic [10:0] ring_next;

  assign ring_next = ring_binary + 11'd1;

  always_ff @(posedge slice or negedge slice_rst_n)
    if (!slice_rst_n) begin
      ring_binary <= '0;
      ring_gray   <= '0;
    end else begin
      ring_binary <= ring_next;
      ring_gray   <= ring_next ^ (ring_next >> 1);
    end

  // REFERENCE DOMAIN RESET
  logic [1:0] clock_reset;
  logic       clock_rst_n;

  always_ff @(posedge clk32k or negedge rst_n)
    if (!rst_n) clock_reset <= 2'b00;
    else        clock_reset <= {clock_reset[0], 1'b1};

  assign clock_rst_n = clock_reset[1];

  // SEARCH RESET
  // The search is held in reset while EN, TRIM or RST_N is low, so a drop of
  // any length aborts it at once and a new search starts from scratch when
  // both return. The gate sees only pins, and its output can fall only when
  // one of them does. The reference domain's reset also clears the search,
  // because a RST_N pulse taken while EN or TRIM is already low gives the
  // synchroniser no falling edge in simulation.
  logic       search_clear_n;
  logic [1:0] search_reset;
  logic       search_rst_n;

  assign search_clear_n = rst_n & en & trim;

  always_ff @(posedge clk32k or negedge search_clear_n)
    if (!search_clear_n) search_reset <= 2'b00;
    else                 search_reset <= {search_reset[0], 1'b1};

  assign search_rst_n = search_reset[1] & clock_rst_n;

  // COUNT SYNCHRONISER
  logic [10:0] gray_meta;
  logic [10:0] gray_sync;
  logic [10:0] ring_count;

  always_ff @(posedge clk32k or negedge clock_rst_n)
    if (!clock_rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= ring_gray;
      gray_sync <= gray_meta;
    end

  assign ring_count = gray_to_binary(gray_sync);

  // SEARCH
  typedef enum logic [1:0] {WAIT, SETTLE, COUNT, FINISHED} phase_t;

  phase_t      phase;
  logic [7:0]  timer;
  logic [2:0]  bit_index;
  logic [6:0]  trial;
  logic [6:0]  found;
  logic [10:0] window_start;
  logic [10:0] window_count;
  logic [10:0] kept_count;   // count at the code kept last
  logic        last_step;    // counting at found + 1
  logic        active;
  logic        done_flag;
  logic [6:0]  decided;

  assign window_count = ring_count - window_start;
  assign decided      = (window_count > TARGET) ? trial & ~(7'd1 << bit_index) : trial;

  // Code 0 is never counted. If every bit is cleared its count is taken as the
  // target, so the search keeps code 0, because the ring is fast even there.
  always_ff @(posedge clk32k or negedge search_rst_n)
    if (!search_rst_n) begin
      phase        <= WAIT;
      timer        <= 8'(WAIT_CYCLES - 5'd1);
      bit_index    <= 3'd6;
      trial        <= 7'b1000000;
      found        <= '0;
      window_start <= '0;
      kept_count   <= TARGET;
      last_step    <= 1'b0;
      active       <= 1'b0;
      done_flag    <= 1'b0;
    end else begin
      active <= 1'b1;
      case (phase)
        WAIT, SETTLE:
          if (timer != 8'd0) begin
            timer <= timer - 8'd1;
          end else if (phase == WAIT) begin
            phase <= SETTLE;
            timer <= 8'(SETTLE_CYCLES - 5'd1);
          end else begin
            phase        <= COUNT;
            timer        <= WINDOW_CYCLES - 8'd1;
            window_start <= ring_count;
          end

        COUNT:
          if (timer != 8'd0) begin
            timer <= timer - 8'd1;
          end else if (!last_step) begin
            if (window_count <= TARGET) kept_count <= window_count;
            phase <= SETTLE;
            timer <= 8'(SETTLE_CYCLES - 5'd1);
            if (bit_index == 3'd0) begin
              found     <= decided;
              trial     <= (decided == 7'd127) ? 7'd127 : decided + 7'd1;
              last_step <= 1'b1;
            end else begin
              trial     <= decided | (7'd1 << (bit_index - 3'd1));
              bit_index <= bit_index - 3'd1;
            end
          end else begin
            // A tie keeps the lower code.
            if (distance(window_count) >= distance(kept_count)) trial <= found;
            phase     <= FINISHED;
            done_flag <= 1'b1;
          end

        FINISHED: ;
      endcase
    end

  // OUTPUTS
  assign code = active ? trial : code_in;
  assign done = done_flag;

endmodule
