// Counts the ratio of the two Trevik oscillators and shifts the code out on SCLK.
`timescale 1ns / 1ps

module trevik_ctrl (
  input  logic rst_n,
  input  logic start,
  input  logic mode,        // 0 temperature, 1 humidity
  input  logic long_count,  // 0 for 2^8, 1 for 2^16 reference cycles
  input  logic sclk,
  input  logic osc_a,
  input  logic osc_b,
  output logic sdo,
  output logic dtr,
  output logic run,
  output logic amode
);

  localparam int WIDTH = 17;

  // START CAPTURE
  logic armed, mode_held, long_held;

  always_ff @(negedge start or negedge rst_n)
    if (!rst_n) begin
      armed     <= 1'b0;
      mode_held <= 1'b0;
      long_held <= 1'b0;
    end else begin
      armed     <= 1'b1;
      mode_held <= mode;
      long_held <= long_count;
    end

  // The counters and the readout leave reset when START falls, while both oscillators are still
  // idle and SCLK is quiet, so the release and the held mode and length need no synchroniser.
  // always_comb runs once at time zero after every process has started, so the registers see clear
  // rise when START is high from power-up. A continuous assignment gave them no edge there, and SDO
  // and DTR stayed unknown after RST_N.
  logic clear;
  always_comb clear = start || !armed;

  // OSCILLATOR DOMAINS
  logic [1:0]            osc, ref_done, stalled;
  logic [1:0][WIDTH-1:0] gray_out, held_out;

  assign osc = {osc_b, osc_a};

  for (genvar side = 0; side < 2; side++) begin : domain
    logic             is_ref, saturated, overflow;
    logic [WIDTH-1:0] count, next;
    logic [WIDTH-1:0] gray;       // measuring role
    logic [WIDTH-1:0] gray_meta;  // reference role
    logic [WIDTH-1:0] gray_sync;  // reference role, holds the result
    logic [2:0]       overrun;

    assign is_ref    = (mode_held == (side == 1));
    assign saturated = long_held ? &count : &count[8:0];
    assign overflow  = long_held ? count[16] : count[8];
    assign next      = count + 1'b1;

    always_ff @(posedge osc[side] or posedge clear)
      if (clear) begin
        count          <= '0;
        gray           <= '0;
        gray_meta      <= '0;
        gray_sync      <= '0;
        overrun        <= '0;
        ref_done[side] <= 1'b0;
        stalled[side]  <= 1'b0;
      end else if (is_ref) begin
        // The second stage freezes one edge after the overflow, so it holds the measuring count
        // at exactly 2^n reference edges.
        if (!ref_done[side]) begin
          count          <= next;
          gray_meta      <= gray_out[1-side];
          gray_sync      <= gray_meta;
          ref_done[side] <= overflow;
        end
      end else if (!saturated) begin
        count <= next;
        gray  <= next ^ (next >> 1);  // from the next count, so it never lags
      end else if (!stalled[side]) begin
        // Saturation ends the conversion eight edges late, so that near a ratio of 2 a
        // reference overflowing just after it still gives the true code.
        overrun       <= overrun + 1'b1;
        stalled[side] <= &overrun;
      end

    assign gray_out[side] = gray;
    assign held_out[side] = gray_sync;
  end

  // RESULT
  logic             done, captured;
  logic [WIDTH-1:0] held_gray, held_binary, code;

  assign captured  = ref_done[0] || ref_done[1];
  assign done      = captured || stalled[0] || stalled[1];
  assign held_gray = mode_held ? held_out[1] : held_out[0];

  for (genvar i = 0; i < WIDTH; i++) begin : gray_to_binary
    assign held_binary[i] = ^held_gray[WIDTH-1:i];
  end

  // A stalled reference never captures, so the code is forced to all ones.
  assign code = captured ? held_binary : '1;

  // READOUT
  logic [WIDTH-1:0] shift;
  logic [4:0]       sent;
  logic             read_done;

  // DONE is used on SCLK without a synchroniser because the host clocks only after it has
  // seen DTR, and DONE then holds until START.
  always_ff @(posedge sclk or posedge clear)
    if (clear) begin
      shift     <= '0;
      sent      <= '0;
      read_done <= 1'b0;
    end else if (done && !read_done) begin
      if (sent == '0)
        shift <= long_held ? code : code << 8;
      else
        shift <= shift << 1;
      sent      <= sent + 1'b1;
      read_done <= (sent == (long_held ? 5'd16 : 5'd8));
    end

  // OUTPUTS
  assign sdo = shift[WIDTH-1];
  assign dtr = done && !read_done;
  assign run = !clear && !done;

  // The mux can pass the old held mode for one clock-to-output delay when START falls on a
  // changed MODE. The level shifter into the analog part is far slower than that glitch.
  assign amode = start ? mode : mode_held;

endmodule
