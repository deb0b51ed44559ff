`timescale 1ns / 1ps

// ngspice's d_cosim takes the top module's ports in order, each vector's first node as its MSB
module tiq_seq_cosim (
    input  logic [19:0] digital_in,
    output logic [8:0]  digital_out
);

  tiq_seq sequencer (
      .clk     (digital_in[19]),
      .rst_n   (digital_in[18]),
      .enable  (digital_in[17]),
      .fast    (digital_in[16]),
      .low     (digital_in[15:12]),
      .high    (digital_in[11:8]),
      .count   (digital_in[7:5]),
      .clear   (digital_in[4]),
      .code    (digital_in[3:0]),
      .smp     (digital_out[8]),
      .stb     (digital_out[7]),
      .adc_fast(digital_out[6]),
      .result  (digital_out[5:2]),
      .valid   (digital_out[1]),
      .wake    (digital_out[0])
  );

endmodule
