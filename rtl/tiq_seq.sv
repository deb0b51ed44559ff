module tiq_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       fast,
    input  logic [3:0] low,
    input  logic [3:0] high,
    input  logic [2:0] count,
    input  logic       clear,
    input  logic [3:0] code,
    output logic       smp,
    output logic       stb,
    output logic       adc_fast,
    output logic [3:0] result,
    output logic       valid,
    output logic       wake
);

  localparam logic [7:0] SLOW_LAST = 8'd199;
  localparam logic [7:0] FAST_LAST = 8'd19;

  // reset synchroniser
  // rst_n clears every register at once but is let go on a clock edge, two cycles after it rises,
  // so that no register leaves reset a cycle before its neighbours.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // synchronisers for the core's inputs
  // The group is taken only when two successive samples agree, so a write acts at the first
  // boundary more than three clocks after its last bit. Its bits must reach the sequencer within
  // one clock (50 ns) of each other, and the next write must start more than one clock after the
  // last bit of this one (51 ns, with the flip-flops' aperture). An edge then samples every write
  // whole before the next begins, so no two successive samples can hold the same mix. Two writes
  // 50 ns apart in opposite bit orders (low 7 to 8 with bit 3 first, then back with bits 0 to 2
  // first) can be sampled twice as low 15.
  logic [11:0] group_meta, group_sync, group_last;
  logic [1:0]  enable_sync;
  logic [2:0]  clear_sync;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      group_meta  <= '0;
      group_sync  <= '0;
      group_last  <= '0;
      enable_sync <= '0;
      clear_sync  <= '0;
    end else begin
      group_meta  <= {fast, count, high, low};
      group_sync  <= group_meta;
      group_last  <= group_sync;
      enable_sync <= {enable_sync[0], enable};
      clear_sync  <= {clear_sync[1:0], clear};
    end
  end

  // The period ends with the capture edge (t0 + 150 ns), where smp rises. Every input from the
  // core acts there, so a period always runs whole at one rate and a started conversion always
  // finishes, even when enable falls during its strobe.
  logic [7:0] tick;
  logic       running;
  logic [3:0] window_low, window_high;
  logic [2:0] wake_count;
  logic [2:0] run;
  logic       clear_pending;

  logic [7:0] last_tick;
  logic       boundary, converted, group_steady, clear_request, clear_now, outside, raise;
  logic [2:0] run_start, run_next, wake_limit;

  assign last_tick     = adc_fast ? FAST_LAST : SLOW_LAST;
  assign boundary      = tick >= last_tick;
  assign converted     = boundary & running;
  assign group_steady  = group_sync == group_last;

  // A clear is one rising edge of the synchronised level. The core must hold clear high for at
  // least two sequencer clocks (100 ns) and low for as long between requests, so that the
  // synchroniser sees it whatever the phase of the two clocks. The request then waits for the
  // period's end.
  assign clear_request = clear_sync[1] & ~clear_sync[2];
  assign clear_now     = boundary & (clear_pending | clear_request);

  // window and wake
  // The clear acts before the result of its own period is counted, so that result is the first of
  // the new run. count 0 and count 1 both wake on the first result outside.
  assign outside    = (code < window_low) | (code > window_high);
  assign run_start  = clear_now ? 3'd0 : run;
  assign run_next   = !outside ? 3'd0 : (run_start == 3'd7) ? 3'd7 : run_start + 3'd1;
  assign wake_limit = (wake_count == 3'd0) ? 3'd1 : wake_count;
  assign raise      = converted & outside & (run_next >= wake_limit);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tick          <= '0;
      running       <= 1'b0;
      window_low    <= 4'd0;
      window_high   <= 4'd15;
      wake_count    <= 3'd0;
      adc_fast      <= 1'b0;
      run           <= '0;
      clear_pending <= 1'b0;
      smp           <= 1'b1;
      stb           <= 1'b0;
      result        <= '0;
      valid         <= 1'b0;
      wake          <= 1'b0;
    end else begin
      tick <= boundary ? 8'd0 : tick + 8'd1;

      // hold, strobe and latch take the last three cycles of a running period
      smp <= !(running && !boundary && tick >= last_tick - 8'd3);
      stb <= running && tick == last_tick - 8'd2;

      valid <= converted;
      if (converted) result <= code;

      if (converted) run <= run_next;
      else if (clear_now || (boundary && enable_sync[1] && !running)) run <= 3'd0;

      if (raise) wake <= 1'b1;
      else if (clear_now) wake <= 1'b0;

      if (boundary) clear_pending <= 1'b0;
      else if (clear_request) clear_pending <= 1'b1;

      if (boundary) running <= enable_sync[1];

      // a group still crossing bit by bit is left for the next period
      if (boundary && group_steady) {adc_fast, wake_count, window_high, window_low} <= group_sync;
    end
  end

endmodule
