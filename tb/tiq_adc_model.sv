`timescale 1ns / 1ps

module tiq_adc_model #(
    parameter real LATCH_NS = 5.0,
    parameter real TRACK_SLOW_NS = 9800.0,
    parameter real TRACK_FAST_NS = 800.0
) (
    input  real        vin,
    input  logic       smp,
    input  logic       stb,
    input  logic       fast,
    output logic [3:0] code
);

  localparam int CHANNELS = 15;
  localparam int MAX_LINES = 1000;

  real threshold[1:CHANNELS];
  real held;
  realtime track_start;
  bit settled = 0;
  bit strobed = 0;

  // threshold table
  initial begin : load
    string path, line, rest;
    logic [8*1024-1:0] text;
    int file, values, fields, lines;
    real value;

    if (!$value$plusargs("thresholds=%s", path)) path = "tests/cases/thresholds_tt.txt";
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tiq_adc_model: no threshold table at %s", path);

    values = 0;
    lines = 0;
    // Icarus 12 reads a line only into a vector
    while ($fgets(text, file) != 0) begin
      line = $sformatf("%0s", text);
      lines++;
      if (lines > MAX_LINES) $fatal(1, "tiq_adc_model: %s is longer than %0d lines", path, MAX_LINES);
      if (line.len() == 0 || line[0] != "#") begin
        fields = $sscanf(line, "%f%s", value, rest);
        if (fields != 1) $fatal(1, "tiq_adc_model: garbled line %0d in %s: %s", lines, path, line);
        values++;
        if (values > CHANNELS) $fatal(1, "tiq_adc_model: more than %0d thresholds in %s", CHANNELS, path);
        threshold[values] = value;
      end
    end
    $fclose(file);
    if (values != CHANNELS)
      $fatal(1, "tiq_adc_model: %0d thresholds in %s, %0d expected", values, path, CHANNELS);
  end

  // sample switch
  // A change of the switch's width restarts the settling time, and a change while holding spoils
  // the held voltage.
  always @(posedge smp) track_start = $realtime;
  always @(fast) begin
    if (smp === 1'b1) track_start = $realtime;
    else settled = 0;
  end

  always @(negedge smp) begin
    held = vin;
    settled = $realtime - track_start >= (fast === 1'b1 ? TRACK_FAST_NS : TRACK_SLOW_NS);
  end

  // array and latches
  always @(posedge stb) begin
    code = 'x;
    strobed = 1;
  end

  always @(negedge stb) begin : decide
    logic [3:0] answer;
    if (strobed && smp === 1'b0 && settled) begin
      answer = 0;
      for (int k = 1; k <= CHANNELS; k++) if (held > threshold[k]) answer++;
      code <= #(LATCH_NS) answer;
    end
  end

endmodule
