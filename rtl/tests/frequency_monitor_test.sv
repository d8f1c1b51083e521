`timescale 1ns / 1ps

module frequency_monitor_test;

  logic        ref_clk = 1'b0;
  logic        mon_clk = 1'b0;
  logic [3:1]  mon_state = 3'b101;
  logic        rst_n = 1'b0;
  logic [1:0]  window_select = 2'd1;
  logic        start = 1'b0;
  logic        abort = 1'b0;
  logic [4:0]  divide = 5'd20;
  logic [11:0] count;
  logic        count_valid;
  logic        count_flag;
  logic        busy;
  logic        ref_lost;

  real step = 1.0;
  bit  ref_running = 1'b1;
  bit  mon_running = 1'b1;
  int  passes = 0;
  int  failures = 0;

  frequency_monitor dut (.*);

  always #10 if (ref_running) ref_clk = ~ref_clk;

  // prescaler state, one step an output cycle, bits 1 and 3 inverted as the cell gives them
  int position = 7;
  always #(step) if (mon_running) begin
    position = (position + 1) % 8;
    case (position)
      0: {mon_state, mon_clk} = 4'b1011;
      1: {mon_state, mon_clk} = 4'b1001;
      2: {mon_state, mon_clk} = 4'b1101;
      3: {mon_state, mon_clk} = 4'b0101;
      4: {mon_state, mon_clk} = 4'b0100;
      5: {mon_state, mon_clk} = 4'b0110;
      6: {mon_state, mon_clk} = 4'b0010;
      default: {mon_state, mon_clk} = 4'b1010;
    endcase
  end

  task automatic check(input bit condition, input string label);
    if (condition)
      passes++;
    else begin
      failures++;
      $display("FAIL %s (count %0d, flag %0b, time %0t)", label, count, count_flag, $time);
    end
  endtask

  // one window of the given size, returns after count_valid or a time-out
  task automatic measure(input logic [1:0] size, output bit arrived);
    int cycles;
    @(posedge ref_clk);
    while (busy) @(posedge ref_clk);
    window_select <= size;
    start <= 1'b1;
    @(posedge ref_clk);
    start <= 1'b0;
    arrived = 1'b0;
    for (cycles = 0; cycles < 600 && !arrived; cycles++) begin
      @(posedge ref_clk);
      if (count_valid) arrived = 1'b1;
    end
  endtask

  // output frequency in Hz, mon_clk is an eighth of it
  real output_hz = 1.0e9;
  task automatic set_output(input real frequency);
    // the step rounds to the 1 ps precision, so the rate is taken back from it
    step = $rtoi(1.0e12 / frequency + 0.5) / 1000.0;
    output_hz = 1.0e9 / step;
  endtask

  function automatic int distance(input int a, input int b);
    return (a > b) ? a - b : b - a;
  endfunction

  bit arrived;
  int n;
  int size;
  int repeat_index;
  int expected;
  real exact;
  real rates[] = '{0.3941e9, 0.8e9, 0.80039e9, 0.9999e9, 1.0e9, 1.3723e9, 1.7407e9};

  initial begin
    #95 rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);

    // exact output at every ratio and window
    for (n = 16; n <= 20; n++) begin
      divide = n[4:0];
      set_output(n * 50.0e6);
      for (size = 0; size < 3; size++)
        for (repeat_index = 0; repeat_index < 3; repeat_index++) begin
          measure(size[1:0], arrived);
          expected = (4 << size) * n;
          check(arrived, "count arrives");
          check(distance(count, expected) <= 1, $sformatf("count N=%0d window %0d", n, 32 << size));
          check(!count_flag, $sformatf("no flag N=%0d window %0d", n, 32 << size));
        end
    end

    // oscillator cycles over 64 reference cycles, within one cycle, at rates off the reference's grid
    foreach (rates[index]) begin
      set_output(rates[index]);
      for (repeat_index = 0; repeat_index < 4; repeat_index++) begin
        #(2.3 * repeat_index + 0.7 * index);
        measure(2'd3, arrived);
        exact = 64.0 * 20.0e-9 * output_hz;
        check(arrived, "cycle count arrives");
        check(count >= exact - 1.0 && count <= exact + 1.0,
              $sformatf("cycle count %0d at %0.4f GHz, exact %0.2f", count, output_hz * 1e-9, exact));
        check(!count_flag, "no flag on a cycle count");
      end
    end

    // two percent off in both directions
    for (n = 16; n <= 20; n += 4) begin
      divide = n[4:0];
      set_output(n * 50.0e6 * 1.02);
      for (repeat_index = 0; repeat_index < 3; repeat_index++) begin
        measure(2'd1, arrived);
        check(arrived && count_flag, $sformatf("flag at +2 %% N=%0d", n));
      end
      set_output(n * 50.0e6 * 0.98);
      for (repeat_index = 0; repeat_index < 3; repeat_index++) begin
        measure(2'd1, arrived);
        check(arrived && count_flag, $sformatf("flag at -2 %% N=%0d", n));
      end
    end

    // one count off is not flagged
    divide = 5'd20;
    set_output(20 * 50.0e6 * 1.004);
    measure(2'd1, arrived);
    check(arrived && !count_flag, "no flag at +0.4 %");

    // flag only in 64-cycle windows
    set_output(20 * 50.0e6 * 1.05);
    measure(2'd2, arrived);
    check(arrived && !count_flag, "no flag in a 128-cycle window");

    // reference stopped
    set_output(20 * 50.0e6);
    check(!ref_lost, "ref_lost low while the reference runs");
    ref_running = 1'b0;
    #1000;
    check(ref_lost, "ref_lost within 1 us of a stopped reference");
    ref_running = 1'b1;
    #200;
    check(ref_lost, "ref_lost held for the first cycles after restart");
    #2000;
    check(!ref_lost, "ref_lost clears once the reference runs again");

    // output stopped
    mon_running = 1'b0;
    measure(2'd1, arrived);
    check(!arrived, "no count with mon_clk stopped");
    check(busy, "busy while the count is missing");
    @(posedge ref_clk) abort <= 1'b1;
    @(posedge ref_clk) abort <= 1'b0;
    @(posedge ref_clk);
    check(!busy, "abort returns the monitor to idle");
    check(!ref_lost, "stopped mon_clk does not report ref_lost");
    mon_running = 1'b1;
    #100;
    measure(2'd1, arrived);
    measure(2'd1, arrived);
    check(arrived && distance(count, 160) <= 1, "counts resume with mon_clk");

    $display("frequency_monitor_test pass = %0d fail = %0d", passes, failures);
    if (failures != 0)
      $fatal(1, "frequency_monitor_test failed");
    $finish;
  end

endmodule
