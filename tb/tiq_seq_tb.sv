`timescale 1ns / 1ps

module tiq_seq_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real CORE_CLOCK_NS = 1000.0 / 48.0;
  localparam int MAX_CYCLES = 2_000_000;
  localparam int MAX_REPORTS = 30;

  logic clk = 0;
  logic rst_n = 0;
  logic enable = 0;
  logic clear = 0;
  logic [11:0] core_group = {1'b0, 3'd2, 4'd11, 4'd4};
  real vin = 0.0;
  int target = 0;

  logic smp, stb, adc_fast, valid, wake;
  logic [3:0] code, result;

  tiq_seq dut (
      .clk, .rst_n, .enable,
      .fast(core_group[11]), .count(core_group[10:8]), .high(core_group[7:4]), .low(core_group[3:0]),
      .clear, .code, .smp, .stb, .adc_fast, .result, .valid, .wake);

  tiq_adc_model adc (.vin, .smp, .stb, .fast(adc_fast), .code);

  always #(CLOCK_NS / 2) clk = ~clk;

  // check bookkeeping
  int checks = 0;
  int failures = 0;
  int cycle = 0;
  bit checking = 0;
  string scenario = "reset";

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= MAX_REPORTS) $display("FAIL %0t ns [%s] %s", $time, scenario, what);
    end
  endtask

  // input levels
  function automatic real level(input int value);
    if (value == 0) return adc.threshold[1] - 0.0125;
    if (value == 15) return adc.threshold[15] + 0.0125;
    return (adc.threshold[value] + adc.threshold[value + 1]) / 2.0;
  endfunction

  // The input moves only at the clock's falling edge, away from every hold.
  int seed = 1;
  bit random_input = 1;
  int fixed_code = 0;

  always @(negedge clk) begin
    if (random_input) target = {$random(seed)} % 16;
    else target = fixed_code;
    vin = level(target);
  end

  // reference model
  logic [1:0] ref_reset_sync, ref_enable_sync;
  logic [2:0] ref_clear_sync;
  logic [11:0] ref_meta, ref_sync, ref_last, ref_group;
  int ref_tick, ref_run, ref_held;
  bit ref_running, ref_pending, ref_smp, ref_stb, ref_valid, ref_wake;
  logic [3:0] ref_result;
  int clear_and_raise = 0, empty_window_wakes = 0, clears_held = 0, groups_unsteady = 0;

  function automatic int period_of(input logic [11:0] group);
    return group[11] ? 20 : 200;
  endfunction

  always @(posedge clk or negedge rst_n) begin : reference
    int period, limit, run;
    bit ending, request, cleared, outside;
    if (!rst_n) begin
      ref_enable_sync = 0;
      ref_clear_sync = 0;
      ref_meta = 0;
      ref_sync = 0;
      ref_last = 0;
      ref_group = {1'b0, 3'd0, 4'd15, 4'd0};
      ref_tick = 0;
      ref_run = 0;
      ref_held = 0;
      ref_running = 0;
      ref_pending = 0;
      ref_smp = 1;
      ref_stb = 0;
      ref_valid = 0;
      ref_wake = 0;
      ref_result = 0;
      ref_reset_sync = 0;
    end else if (!ref_reset_sync[1]) begin
      ref_reset_sync = {ref_reset_sync[0], 1'b1};
    end else begin
      period = period_of(ref_group);
      ending = ref_tick == period - 1;
      request = ref_clear_sync[1] && !ref_clear_sync[2];
      cleared = ending && (ref_pending || request);
      limit = ref_group[10:8] == 0 ? 1 : ref_group[10:8];

      // result of the ending period, counted after its clear
      ref_valid = ending && ref_running;
      if (ref_valid) begin
        ref_result = ref_held[3:0];
        outside = ref_held < ref_group[3:0] || ref_held > ref_group[7:4];
        run = cleared ? 0 : ref_run;
        run = outside ? (run < 7 ? run + 1 : 7) : 0;
        ref_run = run;
        if (outside && run >= limit) begin
          ref_wake = 1;
          if (cleared) clear_and_raise++;
          if (ref_group[3:0] > ref_group[7:4] && ref_group[10:8] == 0) empty_window_wakes++;
        end else if (cleared) ref_wake = 0;
      end else if (cleared) begin
        ref_run = 0;
        ref_wake = 0;
      end
      if (ending && !ref_running && ref_enable_sync[1]) ref_run = 0;

      // converter timing
      if (ref_running && ref_tick == period - 4) ref_held = target;
      ref_smp = !(ref_running && ref_tick >= period - 4 && ref_tick <= period - 2);
      ref_stb = ref_running && ref_tick == period - 3;

      if (ending && ref_pending) clears_held++;
      if (ending && ref_sync != ref_last) groups_unsteady++;
      if (ending) ref_pending = 0;
      else if (request) ref_pending = 1;
      if (ending) begin
        ref_running = ref_enable_sync[1];
        if (ref_sync == ref_last) ref_group = ref_sync;
      end
      ref_tick = ending ? 0 : ref_tick + 1;

      ref_last = ref_sync;
      ref_sync = ref_meta;
      ref_meta = core_group;
      ref_enable_sync = {ref_enable_sync[0], enable};
      ref_clear_sync = {ref_clear_sync[1:0], clear};
    end
  end

  // coverage of the core's changes, by rate and by cycle of the period
  int enable_in_strobe = 0;
  bit enable_phase[2][2][200], fast_phase[2][2][200], clear_phase[2][200];

  always @(enable) if (checking) begin
    enable_phase[ref_group[11]][enable][ref_tick] = 1;
    if (stb === 1'b1 && enable === 1'b0) enable_in_strobe++;
  end
  always @(core_group[11]) if (checking) fast_phase[ref_group[11]][core_group[11]][ref_tick] = 1;
  always @(posedge clear) if (checking) clear_phase[ref_group[11]][ref_tick] = 1;

  task automatic coverage;
    int missing;
    missing = 0;
    for (int rate = 0; rate < 2; rate++)
      for (int phase = 0; phase < (rate ? 20 : 200); phase++) begin
        missing += !enable_phase[rate][0][phase] + !enable_phase[rate][1][phase];
        missing += !fast_phase[rate][!rate][phase] + !clear_phase[rate][phase];
      end
    $display("COVER cycles without an enable, fast or clear change %0d, clear with a new wake %0d,",
             missing, clear_and_raise);
    $display("COVER empty window wakes %0d, clears held to the boundary %0d, unsteady groups %0d,",
             empty_window_wakes, clears_held, groups_unsteady);
    $display("COVER enable falls in a strobe %0d", enable_in_strobe);
    check(missing == 0, "a cycle of the period without an enable, fast or clear change");
    check(clear_and_raise > 0 && empty_window_wakes > 0 && clears_held > 0 && groups_unsteady > 0
          && enable_in_strobe > 0, "a case not covered");
  endtask

  // outputs against the reference, mid-cycle
  realtime smp_fell = -1.0, smp_rose = 0.0, stb_rose = -1.0;
  logic fast_at_hold = 0;
  bit valid_before = 0;
  int expected[$];

  always @(negedge clk) begin
    cycle++;
    if (cycle > MAX_CYCLES) begin
      check(0, "cycle limit reached");
      summary();
    end
    if (checking) begin
      // Icarus's $isunknown reads a concatenation that holds a net as unknown, so the
      // reduction is used instead
      check((^{smp, stb, adc_fast, result, valid, wake}) !== 1'bx,
            $sformatf("unknown output: smp %b stb %b adc_fast %b result %b valid %b wake %b",
                      smp, stb, adc_fast, result, valid, wake));
      check(smp === ref_smp, $sformatf("smp %b, expected %b", smp, ref_smp));
      check(stb === ref_stb, $sformatf("stb %b, expected %b", stb, ref_stb));
      check(valid === ref_valid, $sformatf("valid %b, expected %b", valid, ref_valid));
      check(wake === ref_wake, $sformatf("wake %b, expected %b", wake, ref_wake));
      check(adc_fast === ref_group[11], $sformatf("adc_fast %b, expected %b", adc_fast, ref_group[11]));
      if (ref_valid) check(result === ref_result, $sformatf("result %0d, expected %0d", result, ref_result));
      if (valid === 1'b1) begin
        check(valid_before !== 1'b1, "valid longer than one cycle");
        check($realtime - smp_rose == CLOCK_NS / 2, "valid apart from the rise of smp");
        check(expected.size() > 0, "valid without a conversion");
        if (expected.size() > 0) begin : compare
          int value;
          value = expected.pop_front();
          check(result === 4'(value), $sformatf("result %0d for input code %0d", result, value));
        end
      end
    end
    valid_before = valid;
  end

  // converter timing, measured
  always @(negedge smp) if (checking) begin
    check($realtime - smp_rose >= (adc_fast ? 17 : 197) * CLOCK_NS - 0.001,
          $sformatf("track of %0.1f ns before the hold", $realtime - smp_rose));
    smp_fell = $realtime;
    fast_at_hold = adc_fast;
    expected.push_back(target);
  end

  always @(posedge smp) if (checking) begin
    check(smp_fell >= 0 && $realtime - smp_fell == 3 * CLOCK_NS,
          $sformatf("smp low for %0.1f ns", $realtime - smp_fell));
    smp_rose = $realtime;
  end

  always @(posedge stb) if (checking) begin
    check(smp === 1'b0 && $realtime - smp_fell == CLOCK_NS, "stb rise not one cycle after the hold");
    stb_rose = $realtime;
  end

  always @(negedge stb) if (checking) begin
    check($realtime - stb_rose == CLOCK_NS, $sformatf("stb high for %0.1f ns", $realtime - stb_rose));
    check(smp === 1'b0, "stb fell after smp rose");
  end

  always @(negedge clk) if (checking && smp === 1'b0)
    check(adc_fast === fast_at_hold, "adc_fast changed while smp was low");

  // The window, count and fast that the sequencer uses must always be a group that the core wrote,
  // never a mix of two.
  localparam int HISTORY = 8;
  logic [11:0] written[HISTORY];
  initial begin
    for (int i = 0; i < HISTORY; i++) written[i] = core_group;
    written[0] = {1'b0, 3'd0, 4'd15, 4'd0};
  end

  always @(negedge clk) if (checking) begin : mixed
    logic [11:0] used;
    bit known;
    used = {dut.adc_fast, dut.wake_count, dut.window_high, dut.window_low};
    known = 0;
    for (int i = 0; i < HISTORY; i++) if (used == written[i]) known = 1;
    check(known, $sformatf("mixed group %h in use", used));
  end

  // core side
  task automatic to_phase(input int phase, input real offset_ns);
    bit found;
    found = 0;
    for (int guard = 0; guard < 1000 && !found; guard++) begin
      @(posedge clk);
      #1;
      found = ref_tick == phase;
    end
    check(found, $sformatf("phase %0d never came", phase));
    #(offset_ns);
  endtask

  task automatic periods(input int n);
    repeat (n * period_of(ref_group)) @(posedge clk);
  endtask

  // bits change one at a time, spread over less than one sequencer clock
  localparam int MSB_FIRST = 0, LSB_FIRST = 1, SHUFFLED = 2;

  task automatic write_group(input logic [11:0] value, input int order, input real spread_ns);
    int bits[12];
    for (int i = 0; i < HISTORY - 1; i++) written[i] = written[i + 1];
    written[HISTORY - 1] = value;
    for (int i = 0; i < 12; i++) bits[i] = order == MSB_FIRST ? 11 - i : i;
    if (order == SHUFFLED)
      for (int i = 11; i > 0; i--) begin : swap
        int j, kept;
        j = {$random(seed)} % (i + 1);
        kept = bits[i];
        bits[i] = bits[j];
        bits[j] = kept;
      end
    for (int i = 0; i < 12; i++) begin
      core_group[bits[i]] <= value[bits[i]];
      if (i < 11) #(spread_ns / 11.0);
    end
  endtask

  // a group written just before a boundary can load after the next write, so the synchroniser is
  // flushed first
  task automatic settle(input logic [11:0] value);
    repeat (4) @(posedge clk);
    for (int guard = 0; guard < 1000 && ref_group != value; guard++) @(posedge clk);
    check(ref_group == value, "group never loaded");
    @(posedge clk);
  endtask

  function automatic logic [11:0] group(input bit fast, input int count, input int low, input int high);
    return {fast, 3'(count), 4'(high), 4'(low)};
  endfunction

  task automatic pulse_clear(input real width_ns);
    clear <= 1;
    #(width_ns);
    clear <= 0;
    #(width_ns);
  endtask

  task automatic wait_wake(input int limit_cycles);
    for (int guard = 0; guard < limit_cycles && wake !== 1'b1; guard++) @(posedge clk);
    check(wake === 1'b1, "wake never came");
  endtask

  task automatic summary;
    $display("SUMMARY tiq_seq_tb checks=%0d failures=%0d", checks, failures);
    $finish;
  endtask

  // scenarios
  initial begin
    $timeformat(-9, 1, "", 0);
    #(CLOCK_NS * 3 + 7);
    rst_n = 1;
    checking = 1;

    scenario = "slow conversions";
    enable <= 1;
    periods(8);

    scenario = "fast conversions";
    write_group(group(1, 2, 4, 11), SHUFFLED, 30);
    periods(40);

    // enable in every cycle of the period, falling and rising
    for (int rate = 0; rate < 2; rate++) begin
      int period;
      write_group(group(rate == 0, 2, 4, 11), SHUFFLED, 30);
      periods(3);
      period = period_of(ref_group);
      scenario = rate == 0 ? "enable, fast" : "enable, slow";
      for (int phase = 0; phase < period; phase++) begin
        to_phase(phase, (phase * 7) % 48);
        enable <= 0;
        to_phase((phase + period / 2) % period, 3);
        to_phase(phase, (phase * 11) % 48);
        enable <= 1;
        to_phase((phase + period / 2) % period, 3);
      end
    end

    // enable falls while the strobe is high
    scenario = "enable during the strobe";
    for (int rate = 0; rate < 2; rate++) begin
      write_group(group(rate == 1, 2, 4, 11), SHUFFLED, 30);
      periods(3);
      for (int offset = 5; offset < 50; offset += 20) begin
        @(posedge stb);
        #(offset);
        enable <= 0;
        @(negedge stb);
        #(CLOCK_NS + 10);
        check(valid === 1'b1, "conversion not finished after enable fell");
        // the synchroniser can let one more period start
        for (int guard = 0; guard < 500 && ref_running; guard++) @(posedge clk);
        check(!ref_running, "enable never fell");
        repeat (2 * period_of(ref_group)) begin
          @(negedge clk);
          check(smp === 1'b1 && stb === 1'b0, "conversion after enable fell");
        end
        enable <= 1;
        periods(3);
      end
    end

    // fast in every cycle of the period, both ways
    scenario = "fast";
    write_group(group(0, 2, 4, 11), SHUFFLED, 30);
    periods(3);
    for (int phase = 0; phase < 200; phase++) begin
      // fast is the first bit to move, so it moves in the cycle that was aimed at
      to_phase(phase, (phase * 13) % 48);
      write_group(group(1, 2, 4, 11), MSB_FIRST, (phase * 3) % 45);
      for (int guard = 0; guard < 3 && ref_group[11] !== 1'b1; guard++) periods(1);
      periods(1);
      to_phase(phase % 20, (phase * 17) % 48);
      write_group(group(0, 2, 4, 11), MSB_FIRST, (phase * 5) % 45);
      for (int guard = 0; guard < 30 && ref_group[11] !== 1'b0; guard++) periods(1);
    end

    // clear in every cycle of the period, every count, pulses of two sequencer clocks or more
    random_input = 0;
    fixed_code = 13;
    for (int rate = 0; rate < 2; rate++) begin
      int period;
      scenario = rate == 0 ? "clear, fast" : "clear, slow";
      write_group(group(rate == 0, 0, 5, 9), SHUFFLED, 30);
      periods(3);
      period = period_of(ref_group);
      for (int phase = 0; phase < period; phase++) begin
        write_group(group(rate == 0, phase % 8, 5, 9), SHUFFLED, 20);
        periods(2);
        wait_wake(10 * period);
        to_phase(phase, (phase * 7) % 48);
        pulse_clear(phase % 2 ? 2 * CLOCK_NS : 5 * CORE_CLOCK_NS);
        fixed_code = phase % 3 ? 13 : 7;
        to_phase((phase + 3) % period, 1);
        fixed_code = 13;
      end
    end

    // count 0 and 1 wake on the first result outside, count 2 on the second
    scenario = "count, low above high";
    for (int i = 0; i < 24; i++) begin : counting
      int count;
      logic [11:0] empty;
      count = i % 3;
      random_input = 1;
      write_group(group(i % 2, count, 0, 15), SHUFFLED, 30);
      periods(3);
      pulse_clear(5 * CORE_CLOCK_NS);
      periods(2);
      check(wake === 1'b0, "wake with every code inside");
      empty = group(i % 2, count, 12 - i % 4, 3 + i % 5);
      write_group(empty, SHUFFLED, 30);
      for (int guard = 0; guard < 5 && ref_group != empty; guard++) @(posedge valid);
      @(posedge valid);
      #1;
      check(wake === (count < 2), $sformatf("count %0d, wake %b after the first result outside", count, wake));
      @(posedge valid);
      #1;
      check(wake === 1'b1, $sformatf("count %0d, no wake after the second result outside", count));
    end

    // a run cut short by enable starts again from zero
    scenario = "enable restarts the count";
    random_input = 0;
    for (int i = 0; i < 8; i++) begin
      fixed_code = 7;
      write_group(group(i % 2, 3, 5, 9), SHUFFLED, 30);
      settle(group(i % 2, 3, 5, 9));
      pulse_clear(5 * CORE_CLOCK_NS);
      periods(2);
      fixed_code = 13;
      // the period under way converts once more, so the run stops at two
      for (int guard = 0; guard < 5 && ref_run < 1; guard++) @(posedge valid);
      #((i * 9) % 48);
      enable <= 0;
      for (int guard = 0; guard < 1000 && ref_running; guard++) @(posedge clk);
      periods(1);
      enable <= 1;
      for (int result = 1; result <= 3; result++) begin
        @(posedge valid);
        #1;
        check(wake === (result == 3), $sformatf("wake %b at result %0d after enable", wake, result));
      end
    end

    // window crossing bit by bit at every phase, each way and in both bit orders
    random_input = 0;
    for (int rate = 0; rate < 2; rate++) begin
      int period;
      scenario = rate == 0 ? "window crossing, fast" : "window crossing, slow";
      write_group(group(rate == 0, 0, 7, 15), SHUFFLED, 30);
      periods(3);
      pulse_clear(5 * CORE_CLOCK_NS);
      periods(2);
      period = period_of(ref_group);
      for (int phase = 0; phase < period; phase++) begin
        // at 100 kS/s only the cycles around the boundary
        for (int offset = 1; offset < 50 && (rate == 0 || phase < 7 || phase >= period - 8); offset += 12) begin
          // low 7 to 8 and back, with code 10 inside both but outside the mixes 15, 11 and 9
          fixed_code = 10;
          to_phase(phase, offset);
          write_group(group(rate == 0, 0, 8, 15), MSB_FIRST, 45);
          to_phase(phase, offset);
          write_group(group(rate == 0, 0, 7, 15), LSB_FIRST, 45);
          settle(group(rate == 0, 0, 7, 15));

          // high 8 to 7 and back, with code 7 inside both but outside the mixes 0, 6 and 4
          fixed_code = 7;
          write_group(group(rate == 0, 0, 0, 8), SHUFFLED, 45);
          to_phase(phase, offset);
          write_group(group(rate == 0, 0, 0, 7), MSB_FIRST, 45);
          to_phase(phase, offset);
          write_group(group(rate == 0, 0, 0, 8), LSB_FIRST, 45);
          to_phase(phase, offset);
          write_group(group(rate == 0, 0, 7, 15), SHUFFLED, 45);
          settle(group(rate == 0, 0, 7, 15));
        end
        check(wake === 1'b0, "a mixed window woke the core");
      end
    end

    // random traffic
    scenario = "random";
    random_input = 1;
    for (int i = 0; i < 4000; i++) begin : traffic
      int choice, wait_cycles;
      choice = {$random(seed)} % 100;
      if (choice < 4) enable <= !enable;
      else if (choice < 14)
        write_group(group({$random(seed)} % 4 == 0, {$random(seed)} % 8, {$random(seed)} % 16,
                          {$random(seed)} % 16), SHUFFLED, {$random(seed)} % 45);
      else if (choice < 30) pulse_clear({$random(seed)} % 2 ? 2 * CLOCK_NS : 5 * CORE_CLOCK_NS);
      wait_cycles = 2 + {$random(seed)} % 60;
      repeat (wait_cycles) @(posedge clk);
      #({$random(seed)} % 48);
    end
    enable <= 1;
    periods(4);

    coverage();
    summary();
  end

endmodule
