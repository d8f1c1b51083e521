`timescale 1ns / 1ps

module drift_tracker_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       enable = 1'b0;
  logic       clear = 1'b0;
  logic       hi = 1'b0;
  logic       lo = 1'b0;
  logic [5:0] band = 6'd30;
  logic [4:0] calibrated = 5'd14;
  logic signed [6:0] code_shift;
  logic       step_up;
  logic       step_down;
  logic       end_fast;
  logic       end_slow;

  int passes = 0;
  int failures = 0;
  int ups = 0;
  int downs = 0;
  int last_step_cycle = 0;
  int cycle = 0;

  drift_tracker dut (.*);

  always #10 clk = ~clk;

  // count steps and apply them to the band as the sequencer does
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (step_up) begin
      ups <= ups + 1;
      last_step_cycle <= cycle;
      if (band != 6'd63) band <= band + 6'd1;
    end
    if (step_down) begin
      downs <= downs + 1;
      last_step_cycle <= cycle;
      if (band != 6'd0) band <= band - 6'd1;
    end
  end

  task automatic check(input bit condition, input string label);
    if (condition)
      passes++;
    else begin
      failures++;
      $display("FAIL %s (ups %0d, downs %0d, band %0d, time %0t)", label, ups, downs, band, $time);
    end
  endtask

  task automatic hold(input logic hi_level, input logic lo_level, input int cycles);
    @(negedge clk);
    hi = hi_level;
    lo = lo_level;
    repeat (cycles) @(negedge clk);
    hi = 1'b0;
    lo = 1'b0;
  endtask

  task automatic reset_counts;
    @(negedge clk);
    ups = 0;
    downs = 0;
  endtask

  task automatic idle(input int cycles);
    repeat (cycles) @(negedge clk);
  endtask

  int start_cycle;

  // pump units scaled by the bank's total capacitance, less the calibrated units
  function automatic int expected_shift(input int from, input int to);
    real units;
    units = calibrated + 6;
    return $rtoi(units * (dut.BASE_CAPACITANCE + to) / (dut.BASE_CAPACITANCE + from) + 0.5) - (calibrated + 6);
  endfunction

  task automatic move_band(input int to);
    while (band != to) begin
      @(negedge clk);
      band = (to > band) ? band + 6'd1 : band - 6'd1;
    end
    idle(2);
  endtask

  initial begin
    #55 rst_n = 1'b1;
    idle(3);

    // no step while disabled
    hold(1'b0, 1'b1, 20);
    idle(3);
    check(ups == 0 && downs == 0, "no step while disabled");

    enable = 1'b1;

    // lo for 7 cycles is too short
    hold(1'b0, 1'b1, 7);
    idle(3);
    check(ups == 0 && downs == 0, "no step after 7 cycles of lo");

    // lo for 8 cycles raises the band code by one
    band = 6'd30;
    hold(1'b0, 1'b1, 8);
    idle(3);
    check(ups == 1 && downs == 0, "lo for 8 cycles steps up once");
    check(band == 6'd31, "band code rises on lo");
    idle(110);

    // hi for 8 cycles lowers the band code by one
    reset_counts();
    band = 6'd30;
    hold(1'b1, 1'b0, 8);
    idle(3);
    check(downs == 1 && ups == 0, "hi for 8 cycles steps down once");
    check(band == 6'd29, "band code falls on hi");
    idle(110);

    // a broken run of hi starts the count again
    reset_counts();
    hold(1'b1, 1'b0, 5);
    hold(1'b1, 1'b0, 5);
    idle(3);
    check(downs == 0, "interrupted hi does not step");

    // hold-off of 100 cycles between steps under a steady hi
    reset_counts();
    band = 6'd30;
    @(negedge clk);
    start_cycle = cycle;
    hi = 1'b1;
    repeat (300) @(negedge clk);
    hi = 1'b0;
    idle(3);
    check(downs == 3, $sformatf("three steps in 300 cycles of hi (got %0d)", downs));
    check(band == 6'd27, "band code falls by three");

    reset_counts();
    idle(110);
    band = 6'd30;
    hi = 1'b1;
    // the step is counted one cycle after the tracker's registered pulse
    repeat (8) @(negedge clk);
    check(downs == 0, "no step before the 8th cycle");
    @(negedge clk);
    check(downs == 1, "first step after 8 cycles");
    repeat (107) @(negedge clk);
    check(downs == 1, "no second step inside the hold-off");
    @(negedge clk);
    check(downs == 2, "second step 8 cycles after a hold-off of 100");
    hi = 1'b0;
    idle(110);

    // end stops
    reset_counts();
    band = 6'd0;
    hold(1'b1, 1'b0, 8);
    idle(3);
    check(downs == 0 && band == 6'd0, "no step below band 0");
    check(end_fast && !end_slow, "fast end stop flagged");
    idle(110);
    band = 6'd63;
    hold(1'b0, 1'b1, 8);
    idle(3);
    check(ups == 0 && band == 6'd63, "no step above band 63");
    check(end_slow, "slow end stop flagged");
    idle(110);
    hold(1'b1, 1'b0, 8);
    idle(3);
    check(downs == 1 && !end_slow, "a step away clears the slow end stop");
    @(negedge clk) clear = 1'b1;
    @(negedge clk) clear = 1'b0;
    check(!end_fast && !end_slow, "clear removes the flags");

    // disable during a run of lo
    idle(110);
    reset_counts();
    hi = 1'b0;
    lo = 1'b1;
    repeat (5) @(negedge clk);
    enable = 1'b0;
    repeat (10) @(negedge clk);
    lo = 1'b0;
    idle(3);
    check(ups == 0, "disable stops a pending step");

    // the pump code follows the band's capacitance from the calibrated band
    band = 6'd30;
    calibrated = 5'd14;
    @(negedge clk) clear = 1'b1;
    idle(2);
    clear = 1'b0;
    idle(2);
    check(code_shift == 0, "no code shift at the calibrated band");
    move_band(33);
    check(code_shift == expected_shift(30, 33) && code_shift == 1,
          $sformatf("code shift after three steps up (got %0d)", code_shift));
    move_band(40);
    check(code_shift == expected_shift(30, 40) && code_shift == 3,
          $sformatf("code shift after ten steps up (got %0d)", code_shift));
    move_band(20);
    check(code_shift == expected_shift(30, 20) && code_shift == -3,
          $sformatf("code shift after ten steps down (got %0d)", code_shift));
    move_band(0);
    check(code_shift == expected_shift(30, 0),
          $sformatf("code shift at band 0 (got %0d, %0d expected)", code_shift, expected_shift(30, 0)));
    calibrated = 5'd31;
    @(negedge clk) clear = 1'b1;
    idle(2);
    clear = 1'b0;
    move_band(63);
    check(code_shift == expected_shift(0, 63) && code_shift == 58,
          $sformatf("code shift from band 0 to 63 at code 31 (got %0d)", code_shift));

    $display("drift_tracker_test pass = %0d fail = %0d", passes, failures);
    if (failures != 0)
      $fatal(1, "drift_tracker_test failed");
    $finish;
  end

endmodule
