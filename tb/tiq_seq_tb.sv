`timescale 1ns / 1ps

module tiq_seq_tb;

  localparam real CLOCK_NS = 50.0;
  localparam real CORE_CLOCK_NS = 1000.0 / 48.0;
  localparam int MAX_CYCLES = 2_000_000;
  localparam int MAX_REPORTS = 30;

  // A bit that moves within APERTURE_NS of a synchroniser edge can be taken either way there. The
  // next write must start SPACING_NS after the last bit of the previous one, and a write acts at the
  // first boundary LATENCY_NS after its last bit, or at the one before within the aperture.
  localparam real APERTURE_NS = 0.5;
  localparam real SPACING_NS = CLOCK_NS + 2 * APERTURE_NS;
  localparam real LATENCY_NS = 3 * CLOCK_NS + APERTURE_NS;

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

  // writes of the group, recorded on the core side
  localparam logic [11:0] RESET_GROUP = {1'b0, 3'd0, 4'd15, 4'd0};

  logic [11:0] written[$];
  realtime written_first[$], written_last[$];
  bit written_crowded[$];

  initial begin
    written.push_back(core_group);
    written_first.push_back(0.0);
    written_last.push_back(0.0);
    written_crowded.push_back(0);
  end

  // reference model
  // The group in force is read from the sequencer after each boundary and judged against the
  // recorded writes, so the reference holds no copy of the synchronisers.
  logic [1:0] ref_reset_sync, ref_enable_sync;
  logic [2:0] ref_clear_sync;
  logic [11:0] force_group = RESET_GROUP;
  int in_force = -1;
  bit force_mixed = 0, boundary_pending = 0;
  realtime boundary_edge = 0.0;
  int ref_tick, ref_run, ref_held;
  bit ref_running, ref_pending, ref_smp, ref_stb, ref_valid, ref_wake;
  logic [3:0] ref_result;
  int clear_and_raise = 0, empty_window_wakes = 0, clears_held = 0;
  int loaded_early = 0, left_late = 0, passed_over = 0;
  int mixed_loads = 0, hazard_low = 0, hazard_high = 0, mixed_wakes = 0;
  real close_gaps_ns[3] = '{SPACING_NS, CLOCK_NS, CLOCK_NS - 20};
  real close_shifts_ns[6] = '{-2.0, -0.3, 0.0, 0.3, 5.0, 15.0};
  real close_spreads_ns[2] = '{5.0, 40.0};
  int close_mixed[3] = '{0, 0, 0};

  function automatic int period_of(input logic [11:0] group);
    return group[11] ? 20 : 200;
  endfunction

  always @(posedge clk or negedge rst_n) begin : reference
    int period, limit, run;
    bit ending, request, cleared, outside;
    if (!rst_n) begin
      ref_enable_sync = 0;
      ref_clear_sync = 0;
      force_group = RESET_GROUP;
      in_force = -1;
      force_mixed = 0;
      boundary_pending = 0;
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
      period = period_of(force_group);
      ending = ref_tick == period - 1;
      request = ref_clear_sync[1] && !ref_clear_sync[2];
      cleared = ending && (ref_pending || request);
      limit = force_group[10:8] == 0 ? 1 : force_group[10:8];

      // result of the ending period, counted after its clear
      ref_valid = ending && ref_running;
      if (ref_valid) begin
        check(force_mixed || (in_force >= 0 && force_group == written[in_force]),
              $sformatf("result judged with group %h, which the core never wrote", force_group));
        ref_result = ref_held[3:0];
        outside = ref_held < force_group[3:0] || ref_held > force_group[7:4];
        run = cleared ? 0 : ref_run;
        run = outside ? (run < 7 ? run + 1 : 7) : 0;
        ref_run = run;
        if (outside && run >= limit) begin
          ref_wake = 1;
          if (cleared) clear_and_raise++;
          if (force_group[3:0] > force_group[7:4] && force_group[10:8] == 0) empty_window_wakes++;
          if (force_mixed) mixed_wakes++;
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
      if (ending) ref_pending = 0;
      else if (request) ref_pending = 1;
      if (ending) begin
        ref_running = ref_enable_sync[1];
        boundary_pending = 1;
        boundary_edge = $realtime;
      end
      ref_tick = ending ? 0 : ref_tick + 1;

      ref_enable_sync = {ref_enable_sync[0], enable};
      ref_clear_sync = {ref_clear_sync[1:0], clear};
    end
  end

  // group in force after a boundary
  // The latest write whose last bit is LATENCY_NS old must be in force, unless a newer write began
  // before the second-last edge and spoilt the pair of samples, when the old group may stay. A write
  // whose last bit lies within the aperture of three clocks before the boundary may be in force. A
  // value that no write holds is a failure, or a shown hazard when a write crossing the samples
  // started less than SPACING_NS after the one before it.
  task automatic judge_group;
    logic [11:0] loaded, other;
    realtime third, second;
    int due, early;
    bit crossing, crowded, stay, allowed, low_known, high_known;
    string choices;

    loaded = {dut.adc_fast, dut.wake_count, dut.window_high, dut.window_low};
    third = boundary_edge - 3 * CLOCK_NS;
    second = boundary_edge - 2 * CLOCK_NS;
    due = -1;
    early = -1;
    crossing = 0;
    crowded = 0;
    for (int k = written.size() - 1; k > in_force && due < 0; k--) begin
      if (written_last[k] <= boundary_edge - LATENCY_NS) due = k;
      else begin
        if (written_last[k] < third + APERTURE_NS) early = k;
        if (written_first[k] < second + APERTURE_NS) begin
          crossing = 1;
          crowded |= written_crowded[k];
        end
      end
    end
    stay = due < 0 || crossing;

    allowed = 1;
    if (early >= 0 && loaded == written[early]) begin
      if (loaded != force_group) loaded_early++;
      in_force = early;
      force_mixed = 0;
    end else if (due >= 0 && loaded == written[due]) begin
      if (early >= 0 && written[early] != loaded) left_late++;
      in_force = due;
      force_mixed = 0;
    end else if (stay && loaded == force_group) begin
      if (early >= 0 && written[early] != loaded) left_late++;
      if (due >= 0 && written[due] != loaded) passed_over++;
    end else allowed = 0;

    // mixed group
    if (!allowed) begin
      mixed_loads++;
      low_known = loaded[3:0] == force_group[3:0];
      high_known = loaded[7:4] == force_group[7:4];
      for (int k = in_force < 0 ? 0 : in_force; k < written.size(); k++) begin
        other = written[k];
        low_known |= loaded[3:0] == other[3:0];
        high_known |= loaded[7:4] == other[7:4];
      end
      if (crowded) begin
        hazard_low += !low_known;
        hazard_high += !high_known;
      end
      force_mixed = crowded;
      for (int k = written.size() - 1; k >= 0 && !force_mixed; k--) if (written[k] == loaded) begin
        in_force = k;
        break;
      end
    end
    choices = "";
    if (stay) choices = $sformatf(" %h kept", force_group);
    if (due >= 0) choices = {choices, $sformatf(" %h due", written[due])};
    if (early >= 0) choices = {choices, $sformatf(" %h early", written[early])};
    check(allowed || crowded,
          $sformatf("group %h in force after the boundary, expected%s", loaded, choices));
    force_group = loaded;
  endtask

  // coverage of the core's changes, by rate and by cycle of the period
  int enable_in_strobe = 0;
  bit enable_phase[2][2][200], fast_phase[2][2][200], clear_phase[2][200];

  always @(enable) if (checking) begin
    enable_phase[force_group[11]][enable][ref_tick] = 1;
    if (stb === 1'b1 && enable === 1'b0) enable_in_strobe++;
  end
  always @(core_group[11]) if (checking) fast_phase[force_group[11]][core_group[11]][ref_tick] = 1;
  always @(posedge clear) if (checking) clear_phase[force_group[11]][ref_tick] = 1;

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
    $display("COVER empty window wakes %0d, clears held to the boundary %0d, enable falls in a strobe %0d,",
             empty_window_wakes, clears_held, enable_in_strobe);
    $display("COVER writes in force a period early %0d, left to the next period %0d, passed over %0d,",
             loaded_early, left_late, passed_over);
    $display("COVER close writes loading a mixed group %0d at %0.0f ns, %0d at %0.0f ns, %0d at %0.0f ns,",
             close_mixed[0], close_gaps_ns[0], close_mixed[1], close_gaps_ns[1],
             close_mixed[2], close_gaps_ns[2]);
    $display("COVER hazards shown in low %0d and in high %0d, wakes from a mixed group %0d",
             hazard_low, hazard_high, mixed_wakes);
    check(missing == 0, "a cycle of the period without an enable, fast or clear change");
    check(clear_and_raise > 0 && empty_window_wakes > 0 && clears_held > 0 && enable_in_strobe > 0
          && loaded_early > 0 && left_late > 0, "a case not covered");
    check(close_mixed[1] > 0 && close_mixed[2] > 0 && hazard_low > 0 && hazard_high > 0 && mixed_wakes > 0,
          "two writes closer than the least spacing never loaded a mixed group");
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
      if (boundary_pending) begin
        judge_group();
        boundary_pending = 0;
      end
      check({dut.adc_fast, dut.wake_count, dut.window_high, dut.window_low} === force_group,
            "group changed between boundaries");

      // Icarus's $isunknown reads a concatenation that holds a net as unknown, so the
      // reduction is used instead
      check((^{smp, stb, adc_fast, result, valid, wake}) !== 1'bx,
            $sformatf("unknown output: smp %b stb %b adc_fast %b result %b valid %b wake %b",
                      smp, stb, adc_fast, result, valid, wake));
      check(smp === ref_smp, $sformatf("smp %b, expected %b", smp, ref_smp));
      check(stb === ref_stb, $sformatf("stb %b, expected %b", stb, ref_stb));
      check(valid === ref_valid, $sformatf("valid %b, expected %b", valid, ref_valid));
      check(wake === ref_wake, $sformatf("wake %b, expected %b", wake, ref_wake));
      check(adc_fast === force_group[11], $sformatf("adc_fast %b, expected %b", adc_fast, force_group[11]));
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
    repeat (n * period_of(force_group)) @(posedge clk);
  endtask

  // bits change one at a time, spread over less than one sequencer clock
  localparam int MSB_FIRST = 0, LSB_FIRST = 1, SHUFFLED = 2;
  localparam int EARLY = 0, LATE = 1, EITHER = 2;

  bit keep_spacing = 1;
  realtime bit_time[12];

  // A bit due within the aperture of an edge is moved to just before the edge (taken new) or just
  // after it (taken old).
  function automatic realtime resolved(input realtime when, input int resolve);
    realtime clock_edge;
    int way;
    clock_edge = CLOCK_NS / 2 + CLOCK_NS * $floor((when - CLOCK_NS / 2) / CLOCK_NS + 0.5);
    if (when <= clock_edge - APERTURE_NS || when >= clock_edge + APERTURE_NS) return when;
    way = resolve == EITHER ? {$random(seed)} % 2 : resolve;
    if (way == EARLY) return when < clock_edge - 0.001 ? when : clock_edge - 0.001;
    return when > clock_edge + 0.001 ? when : clock_edge + 0.001;
  endfunction

  // each bit at its bit_time, recorded from the first to the last bit that changes
  task automatic drive(input logic [11:0] value, input int resolve);
    logic [11:0] previous;
    realtime first, last, at[12];
    int order[12], kept;
    bit moves;

    previous = written[written.size() - 1];
    moves = 0;
    first = bit_time[0];
    last = bit_time[0];
    for (int b = 0; b < 12; b++) if (value[b] !== previous[b]) begin
      if (!moves || bit_time[b] < first) first = bit_time[b];
      if (!moves || bit_time[b] > last) last = bit_time[b];
      moves = 1;
    end
    written_crowded.push_back(first < written_last[written_last.size() - 1] + SPACING_NS - 0.0005);
    written.push_back(value);
    written_first.push_back(first);
    written_last.push_back(last);

    for (int b = 0; b < 12; b++) begin
      at[b] = resolved(bit_time[b], resolve);
      order[b] = b;
    end
    for (int i = 1; i < 12; i++)
      for (int j = i; j > 0 && at[order[j]] < at[order[j - 1]]; j--) begin
        kept = order[j];
        order[j] = order[j - 1];
        order[j - 1] = kept;
      end
    for (int i = 0; i < 12; i++) begin
      if (at[order[i]] > $realtime) #(at[order[i]] - $realtime);
      core_group[order[i]] <= value[order[i]];
    end
  endtask

  task automatic write_group(input logic [11:0] value, input int order, input real spread_ns);
    int bits[12];
    realtime start;
    for (int i = 0; i < 12; i++) bits[i] = order == MSB_FIRST ? 11 - i : i;
    if (order == SHUFFLED)
      for (int i = 11; i > 0; i--) begin : swap
        int j, kept;
        j = {$random(seed)} % (i + 1);
        kept = bits[i];
        bits[i] = bits[j];
        bits[j] = kept;
      end
    start = $realtime + APERTURE_NS;
    if (keep_spacing && start < written_last[written_last.size() - 1] + SPACING_NS)
      start = written_last[written_last.size() - 1] + SPACING_NS;
    for (int i = 0; i < 12; i++) bit_time[bits[i]] = start + i * spread_ns / 11.0;
    drive(value, EITHER);
  endtask

  // the bits of first at start, the others spread_ns later
  task automatic write_steps(input logic [11:0] value, input logic [11:0] first, input realtime start,
                             input real spread_ns, input int resolve);
    check(start >= $realtime + APERTURE_NS - 0.0005, "a write placed in the past");
    for (int b = 0; b < 12; b++) bit_time[b] = first[b] ? start : start + spread_ns;
    drive(value, resolve);
  endtask

  // edge of the first boundary at least margin_ns ahead
  task automatic next_boundary(input real margin_ns, output realtime clock_edge);
    int period;
    @(posedge clk);
    #0.01;
    period = period_of(force_group);
    clock_edge = CLOCK_NS / 2 + CLOCK_NS * $floor(($realtime - CLOCK_NS / 2) / CLOCK_NS);
    clock_edge += (period - ref_tick) * CLOCK_NS;
    while (clock_edge < $realtime + margin_ns) clock_edge += period * CLOCK_NS;
  endtask

  // a group written just before a boundary can load after the next write, so the synchroniser is
  // flushed first
  task automatic settle(input logic [11:0] value);
    repeat (4) @(posedge clk);
    for (int guard = 0; guard < 1000 && force_group != value; guard++) @(posedge clk);
    check(force_group == value, "group never loaded");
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

  // Low 7 to 8 with bit 3 first and back with bits 0 to 2 first can be sampled twice as low 15
  // (code 10 outside), and high 8 to 7 and back the same way as high 0 (code 7 outside). The last
  // bit of the first write is placed shift_ns after the third edge before a boundary.
  task automatic close_writes(input bit fast, input int field, input int gap, input real shift_ns,
                              input real spread_ns, input int first_resolve, input int second_resolve);
    logic [11:0] base, moved, top, rest;
    realtime clock_edge, start;
    int mixed;

    base = field == 0 ? group(fast, 0, 7, 15) : group(fast, 0, 0, 8);
    moved = field == 0 ? group(fast, 0, 8, 15) : group(fast, 0, 0, 7);
    top = field == 0 ? 12'h008 : 12'h080;
    rest = field == 0 ? 12'h007 : 12'h070;
    fixed_code = field == 0 ? 10 : 7;
    if (written[written.size() - 1] != base) write_group(base, SHUFFLED, 20);
    settle(base);
    if (wake === 1'b1) begin
      pulse_clear(5 * CORE_CLOCK_NS);
      periods(2);
    end
    check(wake === 1'b0, "wake before two close writes");

    mixed = mixed_loads;
    next_boundary(3 * CLOCK_NS + spread_ns + 5, clock_edge);
    start = clock_edge - 3 * CLOCK_NS + shift_ns - spread_ns;
    #(start - APERTURE_NS - $realtime);
    write_steps(moved, top, start, spread_ns, first_resolve);
    write_steps(base, rest, start + spread_ns + close_gaps_ns[gap], spread_ns, second_resolve);
    periods(2);
    close_mixed[gap] += mixed_loads - mixed;
    if (gap == 0) check(mixed_loads == mixed, "two writes at the least spacing loaded a mixed group");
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
      period = period_of(force_group);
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
        repeat (2 * period_of(force_group)) begin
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
      for (int guard = 0; guard < 3 && force_group[11] !== 1'b1; guard++) periods(1);
      periods(1);
      to_phase(phase % 20, (phase * 17) % 48);
      write_group(group(0, 2, 4, 11), MSB_FIRST, (phase * 5) % 45);
      for (int guard = 0; guard < 30 && force_group[11] !== 1'b0; guard++) periods(1);
    end

    // clear in every cycle of the period, every count, pulses of two sequencer clocks or more
    random_input = 0;
    fixed_code = 13;
    for (int rate = 0; rate < 2; rate++) begin
      int period;
      scenario = rate == 0 ? "clear, fast" : "clear, slow";
      write_group(group(rate == 0, 0, 5, 9), SHUFFLED, 30);
      periods(3);
      period = period_of(force_group);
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
      for (int guard = 0; guard < 1200 && force_group != empty; guard++) @(negedge clk);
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
      period = period_of(force_group);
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

    // two close writes in opposite bit orders, at the least spacing and under it, at 1 MS/s, and
    // at 100 kS/s at one phase
    random_input = 0;
    enable <= 1;
    keep_spacing = 0;
    for (int rate = 0; rate < 2; rate++) begin
      scenario = rate == 0 ? "close writes, fast" : "close writes, slow";
      for (int field = 0; field < 2; field++)
        for (int gap = 0; gap < 3; gap++)
          for (int shift = 0; shift < 6; shift++)
            for (int spread = 0; spread < 2; spread++)
              for (int resolve = 0; resolve < 4; resolve++)
                if (rate == 0 || (shift == 2 && spread == 1))
                  close_writes(rate == 0, field, gap, close_shifts_ns[shift], close_spreads_ns[spread],
                               resolve / 2, resolve % 2);
    end
    keep_spacing = 1;
    write_group(group(0, 2, 4, 11), SHUFFLED, 30);
    settle(group(0, 2, 4, 11));
    pulse_clear(5 * CORE_CLOCK_NS);
    periods(2);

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
