`timescale 1ns / 1ps

module tiq_adc_view_tb;

  localparam int MAX_LINES = 100000;

  real period_ns = 10000.0;
  real first_hold_ns = 5000.0;
  real hold_to_strobe_ns = 50.0;
  real strobe_ns = 50.0;
  real capture_ns = 150.0;

  real level[$];
  real vin = 0.0;
  logic smp = 1, stb = 0;
  wire b0, b1, b2, b3;

  tiq_adc adc (.vin, .smp, .stb, .fast(1'b0), .b0, .b1, .b2, .b3, .vdd(1'b1), .vss(1'b0));

  task automatic read_time(input string name, inout real value);
    if ($test$plusargs({name, "="}) && !$value$plusargs({name, "=%f"}, value))
      $fatal(1, "tiq_adc_view_tb: garbled +%s", name);
  endtask

  // stimulus, one level a line
  task automatic read_levels(input string path);
    string line, rest;
    logic [8*1024-1:0] text;
    int file, fields, lines;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tiq_adc_view_tb: no stimulus at %s", path);
    lines = 0;
    while ($fgets(text, file) != 0) begin
      line = $sformatf("%0s", text);
      lines++;
      if (lines > MAX_LINES) $fatal(1, "tiq_adc_view_tb: %s is longer than %0d lines", path, MAX_LINES);
      if (line.len() == 0 || line[0] != "#") begin
        fields = $sscanf(line, "%f%s", value, rest);
        if (fields != 1) $fatal(1, "tiq_adc_view_tb: garbled line %0d in %s: %s", lines, path, line);
        level.push_back(value);
      end
    end
    $fclose(file);
    if (level.size() == 0) $fatal(1, "tiq_adc_view_tb: no levels in %s", path);
  endtask

  function automatic string code_text();
    logic [3:0] code;
    code = {b3, b2, b1, b0};
    for (int i = 0; i < 4; i++) if (code[i] !== 1'b0 && code[i] !== 1'b1) return "x";
    return $sformatf("%0d", code);
  endfunction

  initial begin
    string path;

    read_time("period_ns", period_ns);
    read_time("first_hold_ns", first_hold_ns);
    read_time("hold_to_strobe_ns", hold_to_strobe_ns);
    read_time("strobe_ns", strobe_ns);
    read_time("capture_ns", capture_ns);
    if (first_hold_ns <= 0.0 || hold_to_strobe_ns <= 0.0 || strobe_ns <= 0.0 ||
        capture_ns <= hold_to_strobe_ns + strobe_ns || capture_ns >= period_ns)
      $fatal(1, "tiq_adc_view_tb: the strobe and capture do not fit in the period");

    if (!$value$plusargs("levels=%s", path)) $fatal(1, "tiq_adc_view_tb: no +levels file");
    read_levels(path);

    // The input moves to the next level halfway to the strobe, so only the held value gives the code.
    vin = level[0];
    for (int index = 0; index < level.size(); index++) begin
      #(first_hold_ns + index * period_ns - $realtime) smp = 0;
      #(hold_to_strobe_ns / 2) if (index + 1 < level.size()) vin = level[index + 1];
      #(hold_to_strobe_ns / 2) stb = 1;
      #(strobe_ns) stb = 0;
      #(capture_ns - hold_to_strobe_ns - strobe_ns);
      $display("conversion %0d code %s", index, code_text());
      smp = 1;
    end
    $display("SUMMARY tiq_adc_view_tb conversions=%0d", level.size());
    $finish(0);
  end

endmodule
