`timescale 1ns / 1fs

module tail_bias (
  input  logic hold,
  output real  offset,
  output real  gain
);

  localparam MAX_ROWS = 1024;
  localparam POWER_UP = 0;
  localparam RELEASED = 1;
  localparam HELD = 2;

  real seconds [0:MAX_ROWS-1];
  real table_offset [0:MAX_ROWS-1];
  int  rows;
  real release_step;
  real release_time_constant;
  real held_time_constant;
  real update_step;
  string table_path;
  string fields [$];

  int  mode;
  real from;
  real since;

  function automatic real table_lookup(input real t);
    int k;
    if (t <= seconds[0])
      return table_offset[0];
    if (t >= seconds[rows - 1])
      return table_offset[rows - 1];
    k = 0;
    while (t > seconds[k + 1])
      k++;
    return table_offset[k] + (table_offset[k + 1] - table_offset[k]) * (t - seconds[k]) / (seconds[k + 1] - seconds[k]);
  endfunction

  // distance of vbn_ring from its operating point, in volts, at a time in ns
  function automatic real offset_at(input real now);
    real t;
    t = now * 1e-9;
    if (mode == POWER_UP)
      return table_lookup(t);
    if (mode == RELEASED)
      return from * $exp(-(t - since) / release_time_constant);
    return table_offset[rows - 1] + (from - table_offset[rows - 1]) * $exp(-(t - since) / held_time_constant);
  endfunction

  // a field that is one number and nothing after it
  task automatic read_number(input string text, output real value, output bit ok);
    string rest;
    ok = $sscanf(text, "%f%s", value, rest) == 1;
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

  task automatic read_table;
    int fd;
    int line_number;
    int named;
    string line;
    string name;
    real value;
    real row_time;
    bit ok;
    bit time_ok;

    fd = $fopen(table_path, "r");
    if (fd == 0)
      $fatal(1, "tail_bias: cannot open bias_table %s", table_path);
    rows = 0;
    line_number = 0;
    named = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      split(line);
      if (fields.size() == 0)
        continue;
      name = fields[0];
      if (name[0] == "#")
        continue;
      if (fields.size() != 2)
        $fatal(1, "tail_bias: line %0d of %s does not hold two fields", line_number, table_path);

      // named values
      if ((name[0] >= "a" && name[0] <= "z") || (name[0] >= "A" && name[0] <= "Z")) begin
        read_number(fields[1], value, ok);
        if (!ok)
          $fatal(1, "tail_bias: unreadable %s in %s", name, table_path);
        if (name == "gain_per_v") begin
          gain = value;
          named |= 1;
        end else if (name == "release_step") begin
          release_step = value;
          named |= 2;
        end else if (name == "release_time_constant" && value > 0.0) begin
          release_time_constant = value;
          named |= 4;
        end else if (name == "held_time_constant" && value > 0.0) begin
          held_time_constant = value;
          named |= 8;
        end else
          $fatal(1, "tail_bias: unknown or out-of-range '%s %s' in %s", name, fields[1], table_path);
        continue;
      end

      // rows of seconds since power-up and volts
      read_number(fields[0], row_time, time_ok);
      read_number(fields[1], value, ok);
      if (!ok || !time_ok)
        $fatal(1, "tail_bias: unreadable row at line %0d of %s", line_number, table_path);
      if (rows == MAX_ROWS)
        $fatal(1, "tail_bias: %s has more than %0d rows", table_path, MAX_ROWS);
      if ((rows == 0 && row_time != 0.0) || (rows > 0 && row_time <= seconds[rows - 1]))
        $fatal(1, "tail_bias: times of %s do not rise from 0 at line %0d", table_path, line_number);
      seconds[rows] = row_time;
      table_offset[rows] = value;
      rows++;
    end
    $fclose(fd);
    if (rows < 2)
      $fatal(1, "tail_bias: %s has fewer than two rows", table_path);
    if (named != 15)
      $fatal(1, "tail_bias: %s lacks gain_per_v, release_step or a time constant", table_path);
  endtask

  initial begin
    offset = 0.0;
    gain = 0.0;
    rows = 0;
    mode = POWER_UP;
    if ($value$plusargs("bias_table=%s", table_path)) begin
      if (!$value$plusargs("bias_step=%e", update_step)) update_step = 50e-9;
      read_table();
      offset = table_lookup(0.0);
      forever begin
        #(update_step * 1e9);
        offset = offset_at($realtime);
      end
    end
  end

  // the first fall of the hold releases the filter, a rise after it closes it again
  always @(hold)
    if (rows > 0) begin
      if (hold === 1'b0 && mode != RELEASED) begin
        from = offset_at($realtime) + release_step;
        mode = RELEASED;
        since = $realtime * 1e-9;
        offset = from;
      end else if (hold === 1'b1 && mode == RELEASED) begin
        from = offset_at($realtime);
        mode = HELD;
        since = $realtime * 1e-9;
      end
    end

endmodule
