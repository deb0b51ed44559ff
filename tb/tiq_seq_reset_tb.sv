`timescale 1ns / 1ps

module tiq_seq_reset_tb;

  localparam real CLOCK_NS = 50.0;

  logic clk = 0;
  logic rst_n;
  logic enable, fast, clear;
  logic [3:0] low, high;
  logic [2:0] count;
  real vin = 0.6;
  bit clock_on = 0;

  logic smp, stb, adc_fast, valid, wake;
  logic [3:0] code, result;

  tiq_seq dut (.*);
  tiq_adc_model adc (.vin, .smp, .stb, .fast(adc_fast), .code);

  always #(CLOCK_NS / 2) if (clock_on) clk = ~clk;

  int samples = 0;
  int unknown_outputs = 0;
  int wrong_values = 0;

  // Each output bit is looked at on its own, since Icarus's $isunknown reads a concatenation that
  // holds a net as unknown.
  task automatic look(input bit in_reset);
    logic [8:0] outputs;
    outputs = {smp, stb, adc_fast, valid, wake, result};
    samples++;
    for (int i = 0; i < 9; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) unknown_outputs++;
    if (in_reset) begin
      if (smp !== 1'b1) wrong_values++;
      if (stb !== 1'b0) wrong_values++;
      if (adc_fast !== 1'b0) wrong_values++;
      if (valid !== 1'b0) wrong_values++;
      if (wake !== 1'b0) wrong_values++;
      if (result !== 4'd0) wrong_values++;
    end
  endtask

  task automatic watch(input int looks, input real step_ns, input bit in_reset);
    repeat (looks) begin
      #(step_ns);
      look(in_reset);
    end
  endtask

  task automatic cycles_until(input int limit, output bit seen, input int which);
    seen = 0;
    for (int i = 0; i < limit && !seen; i++) begin
      @(negedge clk);
      look(0);
      seen = which == 0 ? stb === 1'b1 : wake === 1'b1;
    end
  endtask

  initial begin : steps
    bit seen;

    // power-up: reset low, inputs unknown, clock stopped
    rst_n = 0;
    #1;
    watch(40, 5, 1);

    // clock running, inputs still unknown
    clock_on = 1;
    watch(200, 5, 1);

    // inputs defined, reset released between clock edges, converter off
    {enable, fast, clear, low, high, count} = {1'b0, 1'b0, 1'b0, 4'd4, 4'd11, 3'd2};
    watch(20, 5, 1);
    #7 rst_n = 1;
    repeat (500) begin
      @(negedge clk);
      look(1);
    end

    // converting, then reset in the middle of a strobe
    enable = 1;
    cycles_until(1000, seen, 0);
    if (!seen) wrong_values++;
    #10 rst_n = 0;
    #0.1 look(1);
    watch(40, 5, 1);
    #3 rst_n = 1;

    // at 1 MS/s with wake raised, then reset between clock edges
    {low, high, count, fast} = {4'd12, 4'd3, 3'd0, 1'b1};
    cycles_until(2000, seen, 1);
    if (!seen || adc_fast !== 1'b1) wrong_values++;
    repeat (7) @(negedge clk) look(0);
    #11 rst_n = 0;
    #0.1 look(1);
    watch(40, 5, 1);

    $display("SUMMARY tiq_seq_reset_tb samples=%0d unknown_outputs=%0d wrong_values=%0d",
             samples, unknown_outputs, wrong_values);
    $finish;
  end

endmodule
