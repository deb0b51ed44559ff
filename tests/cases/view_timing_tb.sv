`timescale 1ns / 1ps

module view_timing_tb;

  // between the default thresholds of channels 8 and 9, and of channels 2 and 3
  localparam real HIGH = 0.59;
  localparam real LOW = 0.44;

  real vin = 0.0;
  logic smp = 1, stb = 0, fast = 0;
  logic vdd_level = 1, vss_level = 0;
  wire vdd = vdd_level;
  wire vss = vss_level;
  wire b0, b1, b2, b3;
  wire [3:0] railed_code, tied_code;
  supply1 rail;
  supply0 ground;

  tiq_adc adc (.vin, .smp, .stb, .fast, .b0, .b1, .b2, .b3, .vdd, .vss);

  // the supply pins on supply nets and on constants
  tiq_adc railed (.vin, .smp, .stb, .fast(1'b0), .b0(railed_code[0]), .b1(railed_code[1]),
                  .b2(railed_code[2]), .b3(railed_code[3]), .vdd(rail), .vss(ground));
  tiq_adc tied (.vin, .smp, .stb, .fast(1'b0), .b0(tied_code[0]), .b1(tied_code[1]),
                .b2(tied_code[2]), .b3(tied_code[3]), .vdd(1'b1), .vss(1'b0));

  int checks = 0;
  int failures = 0;

  task automatic expect_code(input string what, input logic [3:0] want);
    logic [3:0] code;
    code = {b3, b2, b1, b0};
    checks++;
    if (code !== want) begin
      failures++;
      $display("FAIL %s at %0t: %b, expected %b", what, $realtime, code, want);
    end
  endtask

  // track, then hold, leaving the input moved and the strobe risen
  task automatic hold_and_rise(input real level);
    vin = level;
    #1000 smp = 0;
    #25 vin = 0.0;
    #25 stb = 1;
  endtask

  task automatic finish_strobe;
    #50 stb = 0;
    #50 smp = 1;
  endtask

  task automatic convert(input string what, input real level, input logic [3:0] want);
    hold_and_rise(level);
    #1 expect_code({what, ", strobe's rise"}, 4'bxxxx);
    #38 expect_code({what, ", 39 ns after the rise"}, 4'bxxxx);
    #2 expect_code({what, ", 41 ns after the rise"}, want);
    #9 stb = 0;
    #50 expect_code({what, ", after the strobe"}, want);
    smp = 1;
  endtask

  initial begin
    // timing
    convert("first", HIGH, 4'd8);
    #2000 expect_code("held to the next strobe", 4'd8);
    convert("second", LOW, 4'd2);
    if (railed_code !== 4'd2 || tied_code !== 4'd2) begin
      failures++;
      $display("FAIL supply nets %b, constants %b, expected 2", railed_code, tied_code);
    end
    checks++;

    // supplies
    #100 vdd_level = 0;
    #1 expect_code("vdd low", 4'bxxxx);
    vdd_level = 1;
    #1 expect_code("vdd back", 4'bxxxx);
    #2000 expect_code("vdd back, no strobe yet", 4'bxxxx);
    convert("after vdd low", HIGH, 4'd8);

    vdd_level = 1'bz;
    #1 expect_code("vdd floating", 4'bxxxx);
    vdd_level = 1;
    convert("after vdd floating", LOW, 4'd2);

    vdd_level = 1'bx;
    #1 expect_code("vdd unknown", 4'bxxxx);
    vdd_level = 1;
    convert("after vdd unknown", HIGH, 4'd8);

    vss_level = 1;
    #1 expect_code("vss high", 4'bxxxx);
    vss_level = 0;
    #1 expect_code("vss back", 4'bxxxx);
    convert("after vss high", LOW, 4'd2);

    vss_level = 1'bz;
    #1 expect_code("vss floating", 4'bxxxx);
    vss_level = 0;
    convert("after vss floating", HIGH, 4'd8);

    // vdd off at the hold, back before the strobe
    vin = HIGH;
    #1000 vdd_level = 0;
    #10 smp = 0;
    #10 vdd_level = 1;
    #40 stb = 1;
    #41 expect_code("vdd back within the hold", 4'bxxxx);
    finish_strobe;

    // vdd dips within the strobe
    hold_and_rise(HIGH);
    #20 vdd_level = 0;
    #1 vdd_level = 1;
    #20 expect_code("vdd dip within the strobe", 4'bxxxx);
    finish_strobe;
    convert("after the dip", LOW, 4'd2);

    // strobe ends before the decision
    hold_and_rise(HIGH);
    #30 stb = 0;
    #11 expect_code("short strobe", 4'bxxxx);
    #50 smp = 1;

    // smp rises within the strobe
    hold_and_rise(HIGH);
    #30 smp = 1;
    #11 expect_code("track within the strobe", 4'bxxxx);
    #9 stb = 0;

    // vdd off at the strobe's rise, back before the decision
    vin = LOW;
    #1000 smp = 0;
    #49 vdd_level = 0;
    #1 stb = 1;
    #10 vdd_level = 1;
    #31 expect_code("vdd back within the strobe", 4'bxxxx);
    finish_strobe;

    // strobe while tracking
    vin = HIGH;
    #1000 stb = 1;
    #41 expect_code("strobe while tracking", 4'bxxxx);
    #9 stb = 0;

    // a second rise within 40 ns
    hold_and_rise(LOW);
    #10 stb = 0;
    #10 stb = 1;
    #39 expect_code("39 ns after a second rise", 4'bxxxx);
    #2 expect_code("41 ns after a second rise", 4'd2);
    finish_strobe;

    // fast changes while holding, then back while tracking
    vin = HIGH;
    #1000 smp = 0;
    #10 fast = 1;
    #40 stb = 1;
    #41 expect_code("fast changed while holding", 4'bxxxx);
    finish_strobe;
    fast = 0;

    convert("last", HIGH, 4'd8);
    $display("SUMMARY view_timing_tb checks=%0d failures=%0d", checks, failures);
    $finish(0);
  end

endmodule
