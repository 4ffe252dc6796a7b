`timescale 1ns / 1ps

// Host of the whole-circuit benches: reads the result out on SCLK once DTR rises after a release.
module readout_host #(
  parameter int unsigned WAIT_NS  = 5000,  // DTR to the first SCLK edge
  parameter int unsigned HALF_NS  = 5000,  // 100 kHz SCLK
  parameter int unsigned MAX_BITS = 17
) (
  input  logic start,
  input  logic dtr,
  output logic sclk,
  output logic done
);

  int unsigned bits;

  // Levels, not edges, since an input that is unknown before the first bridge event would give a false edge.
  initial begin
    sclk = 1'b0;
    done = 1'b0;
    wait (start === 1'b1);
    wait (start === 1'b0);
    wait (dtr === 1'b1);
    #WAIT_NS;

    // DTR falls on the last rising edge, and that bit is still read at the falling edge after it
    for (bits = 0; bits < MAX_BITS && dtr === 1'b1; bits++) begin
      sclk = 1'b1;
      #HALF_NS;
      sclk = 1'b0;
      #HALF_NS;
    end
    done = 1'b1;
  end

endmodule
