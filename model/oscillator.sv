`timescale 1ns / 1fs

module oscillator (
  input  real        vctrl,
  input  logic [5:0] band,
  input  real        temperature,
  input  real        tail_offset,
  input  real        tail_gain,
  output real        phase,
  output real        frequency,
  output real        stamp,
  output int         updates
);

  localparam MAX_POINTS = 32;

  real volts [0:MAX_POINTS-1];
  real table_frequency [0:63][0:MAX_POINTS-1];
  int  points;
  real temp_coefficient;
  real temp_coefficient2;
  real start_phase;
  string table_path;
  string fields [$];

  function automatic real table_lookup(input int b, input real v);
    int k;
    if (v <= volts[0])
      k = 0;
    else if (v >= volts[points - 1])
      k = points - 2;
    else begin
      k = 0;
      while (v > volts[k + 1])
        k++;
    end
    if (v < volts[0])
      v = volts[0];
    if (v > volts[points - 1])
      v = volts[points - 1];
    return table_frequency[b][k]
         + (table_frequency[b][k + 1] - table_frequency[b][k]) * (v - volts[k]) / (volts[k + 1] - volts[k]);
  endfunction

  function automatic real temperature_factor(input real t);
    return 1.0 + temp_coefficient * (t - 25.0) + temp_coefficient2 * (t - 25.0) * (t - 25.0);
  endfunction

  function automatic real output_frequency(input logic [5:0] b, input real v, input real t);
    real f;
    if ($isunknown(b))
      return 0.0;
    f = table_lookup(b, v) * temperature_factor(t);
    return (f > 0.0) ? f : 0.0;
  endfunction

  // The gain on the tail bias is the slope at the operating point, so far below it the factor is
  // only a first-order estimate, and it is clamped at 0 while the bias cell starts.
  function automatic real tail_factor;
    return (1.0 + tail_gain * tail_offset > 0.0) ? 1.0 + tail_gain * tail_offset : 0.0;
  endfunction

  task automatic read_table;
    int fd;
    int status;
    int b;
    int column;
    string line;
    string head;
    real value;

    fd = $fopen(table_path, "r");
    if (fd == 0)
      $fatal(1, "oscillator: cannot open osc_table %s", table_path);

    // comment lines, then the header: # volts V0 V1 ... Vk
    do begin
      status = $fgets(line, fd);
      split(line);
      head = "";
      if (fields.size() > 0)
        head = fields[0];
    end while (status != 0 && head.len() > 0 && head[0] == "#" && !(fields.size() > 1 && fields[1] == "volts"));
    if (status == 0 || fields.size() < 4 || fields[0] != "#" || fields[1] != "volts")
      $fatal(1, "oscillator: %s lacks its '# volts' line", table_path);
    points = fields.size() - 2;
    if (points > MAX_POINTS)
      $fatal(1, "oscillator: %s has more than %0d voltages", table_path, MAX_POINTS);
    for (int k = 0; k < points; k++) begin
      if ($sscanf(fields[k + 2], "%f", value) != 1)
        $fatal(1, "oscillator: unreadable voltage '%s' in %s", fields[k + 2], table_path);
      volts[k] = value;
      if (k > 0 && volts[k] <= volts[k - 1])
        $fatal(1, "oscillator: voltages of %s are not ascending", table_path);
    end

    // one line a band, 0 to 63
    for (b = 0; b < 64; b++) begin
      status = $fgets(line, fd);
      split(line);
      if (status == 0 || fields.size() != points + 1)
        $fatal(1, "oscillator: band %0d of %s is missing or has the wrong length", b, table_path);
      if ($sscanf(fields[0], "%d", column) != 1 || column != b)
        $fatal(1, "oscillator: band %0d of %s is out of order", b, table_path);
      for (int k = 0; k < points; k++) begin
        if ($sscanf(fields[k + 1], "%f", value) != 1 || !(value > 0.0))
          $fatal(1, "oscillator: unreadable frequency '%s' in band %0d of %s", fields[k + 1], b, table_path);
        table_frequency[b][k] = value;
      end
    end
    $fclose(fd);
  endtask

  task automatic split(input string line);
    int start;
    bit blank;
    fields.delete();
    start = -1;
    for (int i = 0; i <= line.len(); i++) begin
      // Icarus reads "\r" as a plain r, so the carriage return goes by its code
      blank = (i == line.len()) || line[i] == " " || line[i] == "\t" || line[i] == "\n" || line[i] == 8'd13;
      if (!blank && start < 0)
        start = i;
      else if (blank && start >= 0) begin
        fields.push_back(line.substr(start, i - 1));
        start = -1;
      end
    end
  endtask

  initial begin
    if (!$value$plusargs("osc_table=%s", table_path))
      $fatal(1, "oscillator: +osc_table=PATH is required");
    if (!$value$plusargs("temp_coefficient=%e", temp_coefficient)) temp_coefficient = -1.0e-3;
    if (!$value$plusargs("temp_coefficient2=%e", temp_coefficient2)) temp_coefficient2 = 0.0;
    if (!$value$plusargs("start_phase=%e", start_phase)) start_phase = 0.0;
    read_table();
    phase = start_phase;
    stamp = 0.0;
    frequency = output_frequency(band, vctrl, temperature) * tail_factor();
    updates = 0;
  end

  // phase in output cycles, frequency held between updates
  always @(vctrl or band or temperature or tail_offset)
    if (points > 0) begin
      phase = phase + frequency * ($realtime - stamp) * 1e-9;
      stamp = $realtime;
      frequency = output_frequency(band, vctrl, temperature) * tail_factor();
      updates = updates + 1;
    end

endmodule
