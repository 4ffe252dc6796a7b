// Self-checking host around trevik_ctrl and the real-number oscillator model.
`timescale 1ns / 1fs

module logic_tb;

  localparam real START_HIGH   = 80e3;   // ns, at least 70 us before every release
  localparam real SCLK_HALF    = 500.0;  // ns
  localparam real TIMEOUT_EACH = 250e3;  // ns for each reference cycle, about three of the slowest periods

  // Inputs take their first level without an event, as on a powered board. A START held low from time zero
  // would otherwise be a falling edge and arm the logic before the reset test looks at it.
  function automatic logic held_level(input int index);
    logic [3:0] held;
    if (!$value$plusargs("held=%b", held))
      held = 4'b1000;
    return held[index];
  endfunction

  logic rst_n      = 1'b1;
  logic start      = held_level(3);
  logic mode       = held_level(2);
  logic long_count = held_level(1);
  logic sclk       = held_level(0);
  logic sdo, dtr, run, amode, osc_a, osc_b;

  trevik_ctrl ctrl (
    .rst_n, .start, .mode, .long_count, .sclk, .osc_a, .osc_b,
    .sdo, .dtr, .run, .amode
  );

  trevik_analog analog (.run, .amode, .osc_a, .osc_b);

  // CHECKS
  int checks, failures;

  task automatic check(input bit pass, input string name, input string detail = "");
    checks++;
    if (!pass) begin
      failures++;
      $display("FAIL %s %s", name, detail);
    end
  endtask

  // EDGE COUNT
  // The bench counts both oscillators on its own. The expected code is the number of measuring rising edges
  // before the 2^n-th reference rising edge after release.
  bit     converting;
  logic   reference_side;  // 0 osc A, 1 osc B
  longint cycles, reference_edges, measuring_edges, expected_edges;
  bit     expected_valid;

  task automatic count_edge(input logic side);
    if (!converting || run !== 1'b1)
      return;
    if (side == reference_side) begin
      reference_edges++;
      if (reference_edges == cycles) begin
        expected_edges = measuring_edges;
        expected_valid = 1'b1;
      end
    end else if (reference_edges < cycles) begin
      measuring_edges++;
    end
  endtask

  always @(posedge osc_a) count_edge(1'b0);
  always @(posedge osc_b) count_edge(1'b1);

  // HOST
  typedef enum {COUNT, ALL_ONES} expectation_t;

  real ratio;  // f_meas / f_ref set by the parameter file

  task automatic pulse_sclk(input int count);
    repeat (count) begin
      sclk = 1'b1;
      #(SCLK_HALF);
      sclk = 1'b0;
      #(SCLK_HALF);
    end
  endtask

  task automatic idle_start(input string label, input logic mode_bit, input logic long_bit, input bit disturb);
    start      = 1'b1;
    mode       = mode_bit;
    long_count = long_bit;
    #(START_HIGH / 2);
    check(run === 1'b0 && dtr === 1'b0, {label, " idle_while_start"},
          $sformatf("run %b dtr %b", run, dtr));
    check(amode === mode_bit, {label, " amode_follows_mode"}, $sformatf("amode %b", amode));
    if (disturb)
      pulse_sclk(3);
    #(START_HIGH / 2);
  endtask

  task automatic release_start(input logic mode_bit, input logic long_bit);
    reference_side  = mode_bit;
    cycles          = longint'(1) << (long_bit ? 16 : 8);
    reference_edges = 0;
    measuring_edges = 0;
    expected_valid  = 1'b0;
    converting      = 1'b1;
    start           = 1'b0;
  endtask

  task automatic wait_ready(input string label, output bit ready);
    fork
      wait (dtr === 1'b1);
      #(TIMEOUT_EACH * cycles);
    join_any
    disable fork;
    ready = (dtr === 1'b1);
    check(ready, {label, " dtr_rises"}, "no DTR before the time-out");
  endtask

  real disturb_at [3] = '{1e6, 3e6, 3e6};  // ns between disturbances, odd so MODE and LONG end inverted

  // SCLK and MODE and LONG disturbances a few milliseconds into a conversion, where DTR is still low.
  task automatic disturb_conversion(input string label, input logic mode_bit);
    foreach (disturb_at[i]) begin
      #(disturb_at[i]);
      check(dtr === 1'b0 && run === 1'b1, {label, " converting_when_disturbed"},
            $sformatf("run %b dtr %b", run, dtr));
      mode       = !mode;
      long_count = !long_count;
      pulse_sclk(3);
      check(amode === mode_bit, {label, " amode_held"}, $sformatf("amode %b", amode));
    end
  endtask

  task automatic read_code(input string label, input int bits, output longint code);
    bit sdo_known, dtr_until_last;
    sdo_known      = 1'b1;
    dtr_until_last = 1'b1;
    code           = 0;
    #(2 * SCLK_HALF);
    for (int index = 0; index < bits; index++) begin
      sclk = 1'b1;
      #(SCLK_HALF);
      sdo_known &= (sdo === 1'b0 || sdo === 1'b1);
      code = (code << 1) | (sdo === 1'b1);
      if (index < bits - 1)
        dtr_until_last &= (dtr === 1'b1);
      else
        check(dtr === 1'b0, {label, " dtr_low_after_last_bit"}, $sformatf("dtr %b", dtr));
      sclk = 1'b0;
      #(SCLK_HALF);
    end
    check(sdo_known, {label, " sdo_known"});
    check(dtr_until_last, {label, " dtr_high_until_last_bit"});

    // further edges change nothing
    pulse_sclk(2);
    check(dtr === 1'b0, {label, " dtr_stays_low"}, $sformatf("dtr %b", dtr));
  endtask

  task automatic check_code(input string label, input expectation_t expectation, input int bits,
                            input longint code);
    longint all_ones;
    real    nominal;
    all_ones = (longint'(1) << bits) - 1;
    if (expectation == ALL_ONES) begin
      check(code == all_ones, {label, " all_ones"}, $sformatf("code %0d", code));
      return;
    end
    nominal = ratio * cycles;
    check(expected_valid, {label, " reference_reached_2^n"},
          $sformatf("%0d reference edges", reference_edges));
    check(code == expected_edges, {label, " code_equals_edges"},
          $sformatf("code %0d, %0d measuring edges", code, expected_edges));
    check(code >= nominal - 1.0 && code <= nominal + 1.0, {label, " code_near_ratio"},
          $sformatf("code %0d against %.3f", code, nominal));
  endtask

  // One conversion as a host runs it, read out in full.
  task automatic convert(input string label, input logic mode_bit, input logic long_bit,
                         input expectation_t expectation, input bit disturb = 1'b0);
    bit     ready;
    int     bits;
    longint code;
    bits = long_bit ? 17 : 9;

    idle_start(label, mode_bit, long_bit, disturb);
    release_start(mode_bit, long_bit);
    #1;
    check(run === 1'b1, {label, " run_at_release"}, $sformatf("run %b", run));
    if (disturb)
      disturb_conversion(label, mode_bit);
    wait_ready(label, ready);
    converting = 1'b0;
    if (!ready)
      return;

    #1;
    check(run === 1'b0, {label, " run_low_at_dtr"}, $sformatf("run %b", run));
    check(amode === mode_bit, {label, " amode_held"}, $sformatf("amode %b", amode));
    read_code(label, bits, code);
    check_code(label, expectation, bits, code);
  endtask

  // START during a conversion, after DTR, or during the readout. The next conversion must start clean.
  typedef enum {DURING_CONVERSION, AFTER_DTR, DURING_READOUT} abort_t;

  task automatic abort(input string label, input logic mode_bit, input logic long_bit, input abort_t when);
    bit ready;
    idle_start(label, mode_bit, long_bit, 1'b0);
    release_start(mode_bit, long_bit);

    if (when == DURING_CONVERSION) begin
      #(long_bit ? 100e6 : 3e6);
      check(dtr === 1'b0, {label, " converting_at_abort"}, $sformatf("dtr %b", dtr));
    end else begin
      wait_ready(label, ready);
      #(2 * SCLK_HALF);
      if (when == DURING_READOUT)
        pulse_sclk(4);
    end
    converting = 1'b0;

    start = 1'b1;
    #1;
    check(run === 1'b0 && dtr === 1'b0 && sdo === 1'b0, {label, " abort_clears"},
          $sformatf("run %b dtr %b sdo %b", run, dtr, sdo));
    pulse_sclk(2);
    check(dtr === 1'b0 && sdo === 1'b0, {label, " cleared_ignores_sclk"},
          $sformatf("dtr %b sdo %b", dtr, sdo));
  endtask

  // SEQUENCES
  string sequence_name;

  task automatic power_up;
    rst_n      = 1'b1;
    start      = 1'b1;
    mode       = 1'b0;
    long_count = 1'b0;
    sclk       = 1'b0;
    converting = 1'b0;
    #10;
    rst_n = 1'b0;
    #1000;
    rst_n = 1'b1;
    #1000;
  endtask

  task automatic ratio_sequence;
    convert("temp 8-bit", 1'b0, 1'b0, COUNT);
    convert("hum 8-bit after a mode change", 1'b1, 1'b0, COUNT);
    convert("temp 16-bit after a mode change", 1'b0, 1'b1, COUNT);
    convert("hum 16-bit after a mode change", 1'b1, 1'b1, COUNT);
    convert("temp 8-bit with SCLK, MODE and LONG disturbed", 1'b0, 1'b0, COUNT, 1'b1);
    convert("hum 16-bit with SCLK, MODE and LONG disturbed", 1'b1, 1'b1, COUNT, 1'b1);

    abort("temp 8-bit aborted while converting", 1'b0, 1'b0, DURING_CONVERSION);
    convert("hum 8-bit after an abort", 1'b1, 1'b0, COUNT);
    abort("hum 16-bit aborted while converting", 1'b1, 1'b1, DURING_CONVERSION);
    convert("temp 8-bit after a 16-bit abort", 1'b0, 1'b0, COUNT);
    abort("hum 8-bit aborted after DTR", 1'b1, 1'b0, AFTER_DTR);
    convert("temp 8-bit after an abort at DTR", 1'b0, 1'b0, COUNT);
    abort("temp 8-bit aborted in its readout", 1'b0, 1'b0, DURING_READOUT);
    convert("temp 8-bit after an abort in readout", 1'b0, 1'b0, COUNT);
  endtask

  // osc A stalled: temperature mode has no reference, humidity mode no measuring edges
  task automatic stalled_a_sequence;
    convert("temp 8-bit, stalled reference", 1'b0, 1'b0, ALL_ONES);
    convert("temp 16-bit, stalled reference", 1'b0, 1'b1, ALL_ONES);
    convert("hum 8-bit, stalled measuring", 1'b1, 1'b0, COUNT);
  endtask

  // osc B stalled in humidity mode only, as with a shorted sensor
  task automatic stalled_b_sequence;
    convert("hum 8-bit, stalled reference", 1'b1, 1'b0, ALL_ONES);
    convert("hum 16-bit, stalled reference", 1'b1, 1'b1, ALL_ONES);
    convert("temp 8-bit after a stalled reference", 1'b0, 1'b0, COUNT);
  endtask

  // RESET TEST
  string output_names [4] = '{"amode", "run", "dtr", "sdo"};

  // Every input but RST_N is held, and every output must be known in reset and after it.
  task automatic reset_test;
    logic [3:0] held;
    logic [3:0] unknown;
    if (!$value$plusargs("held=%b", held))
      $fatal(1, "logic_tb: the reset test needs +held=START,MODE,LONG,SCLK as four bits");
    unknown = '0;
    #10;
    rst_n = 1'b0;
    #1000;
    sample_outputs(unknown);
    rst_n = 1'b1;
    #10;
    sample_outputs(unknown);
    #100e3;
    sample_outputs(unknown);
    foreach (output_names[i])
      if (unknown[i])
        $display("UNKNOWN %s with START MODE LONG SCLK held at %b", output_names[i], held);
    $display("END unknown %0d", $countones(unknown));
  endtask

  task automatic sample_outputs(inout logic [3:0] unknown);
    logic [3:0] outputs;
    outputs = {sdo, dtr, run, amode};
    for (int i = 0; i < 4; i++)
      unknown[i] |= (outputs[i] !== 1'b0 && outputs[i] !== 1'b1);
  endtask

  initial begin
    if (!$value$plusargs("sequence=%s", sequence_name))
      $fatal(1, "logic_tb: no +sequence= given");

    if (sequence_name == "reset") begin
      reset_test;
      $finish;
    end

    if (!$value$plusargs("ratio=%f", ratio))
      $fatal(1, "logic_tb: no +ratio= given");
    power_up;
    if (sequence_name == "ratio")
      ratio_sequence;
    else if (sequence_name == "stalled_a")
      stalled_a_sequence;
    else if (sequence_name == "stalled_b")
      stalled_b_sequence;
    else
      $fatal(1, "logic_tb: unknown sequence '%s'", sequence_name);
    $display("END checks %0d failed %0d", checks, failures);
    $finish;
  end

endmodule
