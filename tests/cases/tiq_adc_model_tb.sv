`timescale 1ns / 1ps

module tiq_adc_model_tb;

  real vin = 0.0;
  logic smp = 1, stb = 0;
  logic [3:0] code;

  tiq_adc_model adc (.vin, .smp, .stb, .fast(1'b0), .code);

  task automatic convert(input real level, input real track_ns);
    vin = level;
    #(track_ns) smp = 0;
    #1 vin = 0.0;
    #49 stb = 1;
    #1 $display("strobe %b", code);
    #49 stb = 0;
    #10 $display("code %0d", code);
    #40 smp = 1;
    #10 $display("track %0d", code);
  endtask

  initial begin
    convert(0.5, 10000);
    convert(0.3, 10000);
    convert(0.9, 10000);
    convert(0.6, 5000);
    $finish;
  end

endmodule
