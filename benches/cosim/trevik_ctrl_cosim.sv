`timescale 1ns / 1ps

module trevik_ctrl_cosim (
  input  logic [6:0] pins_in,   // rst_n start mode long_count sclk osc_a osc_b
  output logic [3:0] pins_out   // sdo dtr run amode
);

  trevik_ctrl ctrl (
    .rst_n      (pins_in[6]),
    .start      (pins_in[5]),
    .mode       (pins_in[4]),
    .long_count (pins_in[3]),
    .sclk       (pins_in[2]),
    .osc_a      (pins_in[1]),
    .osc_b      (pins_in[0]),
    .sdo        (pins_out[3]),
    .dtr        (pins_out[2]),
    .run        (pins_out[1]),
    .amode      (pins_out[0])
  );

endmodule
