// Runs the analog model under trevik_ctrl through one conversion, logging each rising oscillator edge.
`timescale 1ns / 1ps

module model_top;

  logic rst_n = 1'b1, start = 1'b0, mode = 1'b0, long_count = 1'b0, sclk = 1'b0;
  logic sdo, dtr, run, amode, osc_a, osc_b;
  int   mode_arg, long_arg, bit_index;
  logic [16:0] code;

  localparam realtime RELEASE = 100us;
  localparam realtime TIME_OUT = 4s;  // the longest 16-bit conversion at a ratio of 2 is about 3 s

  trevik_ctrl ctrl (.*);
  trevik_analog analog (.run, .amode, .osc_a, .osc_b);

  // EDGE LOG
  // Times are printed in seconds for the post script.
  always @(posedge run) $display("release %.15e", $realtime * 1e-9);
  always @(posedge osc_a) if (run) $display("edge a %.15e", $realtime * 1e-9);
  always @(posedge osc_b) if (run) $display("edge b %.15e", $realtime * 1e-9);

  // HOST
  initial begin
    if (!$value$plusargs("mode=%d", mode_arg)) mode_arg = 0;
    if (!$value$plusargs("long=%d", long_arg)) long_arg = 0;

    // RST_N starts high so that its fall is an edge
    #100 rst_n = 1'b0;
    #100 rst_n = 1'b1;
    #800 start = 1'b1;
    mode = mode_arg[0];
    long_count = long_arg[0];
    #(RELEASE - 1us) start = 1'b0;

    fork
      wait (dtr);
      begin
        #(TIME_OUT);
        $display("error: no DTR within %0.1f s of the release", TIME_OUT * 1e-9);
        $fatal(1);
      end
    join_any
    disable fork;

    // READOUT
    // Each bit is taken at the falling SCLK edge after the rising edge that put it on SDO.
    code = '0;
    for (bit_index = 0; bit_index < (long_count ? 17 : 9); bit_index++) begin
      #5us sclk = 1'b1;
      #5us sclk = 1'b0;
      code = {code[15:0], sdo};
    end
    $display("code %0d", code);
    $finish;
  end

endmodule
