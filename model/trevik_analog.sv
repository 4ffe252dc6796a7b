// Real-number model of the two Trevik relaxation oscillators as seen by the conversion logic.
`timescale 1ns / 1fs

module trevik_analog (
  input  logic run,
  input  logic amode,  // 0 temperature, 1 humidity
  output logic osc_a,
  output logic osc_b
);

  localparam real  SECOND      = 1e9;   // model time unit is 1 ns
  localparam real  MODE_SETTLE = 1e-6;  // ns
  localparam int   MAX_POINTS  = 64;
  localparam logic IDLE        = 1'b1;  // the latch is held in its charge state, so the output sits high

  // PARAMETERS
  real i_a, i_b_temp, i_b_hum;  // A
  real c_a, c_b_temp, c_b_hum;  // F
  real vl_a, vh_a, vl_b, vh_b;  // V

  real overhead_current [2][MAX_POINTS];  // A, ascending
  real overhead_time    [2][MAX_POINTS];  // s per half period
  int  overhead_points  [2];

  string required [12] = '{"i_a", "i_b_temp", "i_b_hum", "c_a", "c_b_temp", "c_b_hum",
                           "vl_a", "vh_a", "vl_b", "vh_b", "overhead_a", "overhead_b"};

  // FILE READING
  function automatic int index_of(input string name);
    foreach (required[i])
      if (name == required[i])
        return i;
    return -1;
  endfunction

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic real number(input string token, input string name, input int line_number);
    real   value;
    string rest;
    if ($sscanf(token, "%g%s", value, rest) != 1)
      $fatal(1, "trevik_analog: line %0d, '%s' is not a number for %s", line_number, token, name);
    return value;
  endfunction

  task automatic add_point(input int side, input real current, input real seconds, input int line_number);
    int position;
    if (overhead_points[side] == MAX_POINTS)
      $fatal(1, "trevik_analog: line %0d, more than %0d overhead points", line_number, MAX_POINTS);

    // insertion sort by current
    position = overhead_points[side];
    while (position > 0 && overhead_current[side][position - 1] > current) begin
      overhead_current[side][position] = overhead_current[side][position - 1];
      overhead_time[side][position]    = overhead_time[side][position - 1];
      position--;
    end
    if (position > 0 && overhead_current[side][position - 1] == current)
      $fatal(1, "trevik_analog: line %0d, a second overhead point at %g A", line_number, current);
    overhead_current[side][position] = current;
    overhead_time[side][position]    = seconds;
    overhead_points[side]++;
  endtask

  task automatic read_parameters(input string file_name);
    int    file, line_number, fields;
    string line, name, first, second, extra;
    real   value;
    bit    seen [12];

    file = $fopen(file_name, "r");
    if (file == 0)
      $fatal(1, "trevik_analog: cannot open '%s'", file_name);

    line_number = 0;
    while ($fgets(line, file)) begin
      line_number++;
      fields = $sscanf(strip_comment(line), "%s %s %s %s", name, first, second, extra);
      if (fields > 0 && (name == "overhead_a" || name == "overhead_b")) begin
        if (fields != 3)
          $fatal(1, "trevik_analog: line %0d, %s needs a current and a time", line_number, name);
        add_point(name == "overhead_b", number(first, name, line_number), number(second, name, line_number),
                  line_number);
        seen[index_of(name)] = 1'b1;

      end else if (fields > 0) begin
        if (index_of(name) < 0)
          $fatal(1, "trevik_analog: line %0d, unknown name '%s'", line_number, name);
        if (fields != 2)
          $fatal(1, "trevik_analog: line %0d, %s needs exactly one value", line_number, name);
        if (seen[index_of(name)])
          $fatal(1, "trevik_analog: line %0d, %s is given twice", line_number, name);
        value = number(first, name, line_number);
        if      (name == "i_a")      i_a      = value;
        else if (name == "i_b_temp") i_b_temp = value;
        else if (name == "i_b_hum")  i_b_hum  = value;
        else if (name == "c_a")      c_a      = value;
        else if (name == "c_b_temp") c_b_temp = value;
        else if (name == "c_b_hum")  c_b_hum  = value;
        else if (name == "vl_a")     vl_a     = value;
        else if (name == "vh_a")     vh_a     = value;
        else if (name == "vl_b")     vl_b     = value;
        else if (name == "vh_b")     vh_b     = value;
        seen[index_of(name)] = 1'b1;
      end
    end
    $fclose(file);

    foreach (required[i])
      if (!seen[i])
        $fatal(1, "trevik_analog: %s is missing from '%s'", required[i], file_name);
  endtask

  // CHECKS
  task automatic check_oscillator(input string label, input real current, input real capacitance,
                                  input real low, input real high);
    if (current < 0.0)
      $fatal(1, "trevik_analog: negative input current for %s", label);
    if (capacitance <= 0.0)
      $fatal(1, "trevik_analog: capacitance of %s must be positive", label);
    if (high <= low)
      $fatal(1, "trevik_analog: V_H of %s must lie above its V_L", label);
  endtask

  initial begin
    string file_name;
    if (!$value$plusargs("model_params=%s", file_name))
      $fatal(1, "trevik_analog: no +model_params=FILE given");
    overhead_points = '{0, 0};
    read_parameters(file_name);
    check_oscillator("osc A", i_a, c_a, vl_a, vh_a);
    check_oscillator("osc B, temperature mode", i_b_temp, c_b_temp, vl_b, vh_b);
    check_oscillator("osc B, humidity mode", i_b_hum, c_b_hum, vl_b, vh_b);
  end

  // HALF PERIOD
  // Linear interpolation between the two nearest points of the oscillator's own table.
  function automatic real overhead(input int side, input real current);
    int last;
    real fraction;
    last = overhead_points[side] - 1;
    if (current < overhead_current[side][0] || current > overhead_current[side][last])
      $fatal(1, "trevik_analog: osc %s current %g A lies outside its overhead table (%g to %g A)",
             side ? "B" : "A", current, overhead_current[side][0], overhead_current[side][last]);
    for (int i = 0; i < last; i++)
      if (current <= overhead_current[side][i + 1]) begin
        fraction = (current - overhead_current[side][i])
                   / (overhead_current[side][i + 1] - overhead_current[side][i]);
        return overhead_time[side][i] + fraction * (overhead_time[side][i + 1] - overhead_time[side][i]);
      end
    return overhead_time[side][last];
  endfunction

  // The capacitor is charged from V_L to V_H and discharged back with the same current, so both halves are
  // C (V_H - V_L) / I plus the overhead at I. Zero current is a stalled oscillator.
  function automatic real half_period(input int side, input real current, input real capacitance,
                                      input real low, input real high);
    if (current == 0.0)
      return 0.0;
    return capacitance * (high - low) / current + overhead(side, current);
  endfunction

  // OSCILLATORS
  real  half_a, half_b;  // s, 0 when stalled
  logic mode_b;

  initial begin
    osc_a = IDLE;
    osc_b = IDLE;
  end

  // Edges are placed at absolute times from the release, so rounding to the time precision never accumulates.
  always @(posedge run) if (run === 1'b1) begin : run_a
    realtime released;
    longint  edge_count;
    released = $realtime;
    half_a  = half_period(0, i_a, c_a, vl_a, vh_a);
    if (half_a > 0.0) begin
      edge_count = 0;
      forever begin
        edge_count++;
        #(released + edge_count * half_a * SECOND - $realtime);
        osc_a = edge_count[0] ? 1'b0 : 1'b1;  // odd edges end a charging half
      end
    end
  end

  // The logic's mode mux may pass the old mode for a delta cycle at release, so the mode is read a femtosecond
  // later. The edge times still count from the release.
  always @(posedge run) if (run === 1'b1) begin : run_b
    realtime released;
    longint  edge_count;
    released = $realtime;
    #(MODE_SETTLE);
    mode_b = amode;
    if (mode_b !== 1'b0 && mode_b !== 1'b1)
      $fatal(1, "trevik_analog: amode is unknown at release");
    half_b = mode_b ? half_period(1, i_b_hum, c_b_hum, vl_b, vh_b)
                    : half_period(1, i_b_temp, c_b_temp, vl_b, vh_b);
    if (half_b > 0.0) begin
      edge_count = 0;
      forever begin
        edge_count++;
        #(released + edge_count * half_b * SECOND - $realtime);
        osc_b = edge_count[0] ? 1'b0 : 1'b1;
      end
    end
  end

  // run falling stops both at once and returns them to the charge state
  always @(run) if (run !== 1'b1) begin
    disable run_a;
    disable run_b;
    osc_a = IDLE;
    osc_b = IDLE;
  end

endmodule
