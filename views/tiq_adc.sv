`timescale 1ns / 1ps

module tiq_adc #(
    parameter real VALID_NS = 40.0
) (
    input  real  vin,
    input  logic smp,
    input  logic stb,
    input  logic fast,
    output logic b0,
    output logic b1,
    output logic b2,
    output logic b3,
    input  wire  vdd,
    input  wire  vss
);

  localparam int CHANNELS = 15;
  localparam int MAX_LINES = 1000;

  `include "tiq_adc_thresholds.svh"

  real threshold[1:CHANNELS];
  real held = 0.0;
  bit held_good = 0;
  bit intact = 0;
  int strobes = 0;
  int decision = 0;
  logic [3:0] code = 'x;

  wire powered = vdd === 1'b1 && vss === 1'b0;

  assign {b3, b2, b1, b0} = code;

  // threshold table
  initial begin : load
    string path, line, rest;
    logic [8*1024-1:0] text;
    int file, values, fields, lines;
    real value;

    if (!$value$plusargs("tiq_adc_thresholds=%s", path)) begin
      for (int k = 1; k <= CHANNELS; k++) threshold[k] = default_threshold(k);
    end else begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "%m: no threshold table at %s", path);
      values = 0;
      lines = 0;
      while ($fgets(text, file) != 0) begin
        line = $sformatf("%0s", text);
        lines++;
        if (lines > MAX_LINES) $fatal(1, "%m: %s is longer than %0d lines", path, MAX_LINES);
        if (line.len() == 0 || line[0] != "#") begin
          fields = $sscanf(line, "%f%s", value, rest);
          if (fields != 1) $fatal(1, "%m: garbled line %0d in %s: %s", lines, path, line);
          values++;
          if (values > CHANNELS) $fatal(1, "%m: more than %0d thresholds in %s", CHANNELS, path);
          threshold[values] = value;
        end
      end
      $fclose(file);
      if (values != CHANNELS) $fatal(1, "%m: %0d thresholds in %s, %0d expected", values, path, CHANNELS);
    end
  end

  // sample switch
  always @(negedge smp) begin
    held = vin;
    held_good = powered && smp === 1'b0;
  end

  // A change of fast spoils the held voltage until the next hold.
  always @(fast) held_good = 0;

  // array and latches
  // A strobe gives a code only if the supplies stay good, smp stays low and stb stays high from its
  // rise to the decision, because the latches are written late in the strobe.
  always @(posedge stb) begin
    code = 'x;
    strobes++;
    intact = powered && stb === 1'b1 && smp === 1'b0;
    decision <= #(VALID_NS) strobes;
  end

  always @(negedge stb or posedge smp) intact = 0;

  always @(powered) begin
    if (!powered) begin
      intact = 0;
      code = 'x;
    end
  end

  always @(decision) begin : decide
    logic [3:0] answer;
    if (decision == strobes && intact && held_good) begin
      answer = 0;
      for (int k = 1; k <= CHANNELS; k++) if (held > threshold[k]) answer++;
      code = answer;
    end
  end

endmodule
