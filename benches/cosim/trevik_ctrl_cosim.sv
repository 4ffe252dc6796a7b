`timescale 1ns / 1ps

module trevik_ctrl_cosim (
  input  logic [7:0] pins_in,   // rst_n start mode long_count sclk osc_a osc_b dtr (pin)
  output logic [5:0] pins_out   // sdo dtr run amode host_sclk host_done
);

  trevik_ctrl ctrl (
    .rst_n      (pins_in[7]),
    .start      (pins_in[6]),
    .mode       (pins_in[5]),
    .long_count (pins_in[4]),
    .sclk       (pins_in[3]),
    .osc_a      (pins_in[2]),
    .osc_b      (pins_in[1]),
    .sdo        (pins_out[5]),
    .dtr        (pins_out[4]),
    .run        (pins_out[3]),
    .amode      (pins_out[2])
  );

  // HOST
  // It sees START and DTR at the pins, as a host on the board would.
  readout_host host (
    .start (pins_in[6]),
    .dtr   (pins_in[0]),
    .sclk  (pins_out[1]),
    .done  (pins_out[0])
  );

endmodule
