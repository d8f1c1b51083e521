`timescale 1ns / 1ps

module lock_detector_test;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic run = 1'b0;
  logic narrow = 1'b0;
  logic wide = 1'b0;
  logic count_valid = 1'b0;
  logic count_flag = 1'b0;
  logic ref_lost = 1'b0;
  logic locked;
  logic loss;

  localparam QUIET = 96;

  int passes = 0;
  int failures = 0;
  int losses = 0;

  lock_detector dut (.*);

  always #10 clk = ~clk;

  always @(posedge clk)
    if (loss) losses <= losses + 1;

  task automatic check(input bit condition, input string label);
    if (condition)
      passes++;
    else begin
      failures++;
      $display("FAIL %s (locked %0b, losses %0d, time %0t)", label, locked, losses, $time);
    end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic count_pulse(input logic flag);
    @(negedge clk);
    count_valid = 1'b1;
    count_flag = flag;
    @(negedge clk);
    count_valid = 1'b0;
    count_flag = 1'b0;
  endtask

  task automatic declare;
    narrow = 1'b1;
    wide = 1'b1;
    cycles(QUIET + 2);
  endtask

  initial begin
    #55 rst_n = 1'b1;
    cycles(2);

    // held clear while preset is asserted
    narrow = 1'b1;
    wide = 1'b1;
    cycles(64);
    check(!locked, "no lock while held clear");

    // one cycle short of the quiet count is not enough
    run = 1'b1;
    narrow = 1'b0;
    cycles(2);
    narrow = 1'b1;
    cycles(QUIET - 1);
    narrow = 1'b0;
    cycles(2);
    check(!locked, "no lock one cycle short of the quiet count");

    // the quiet count declares lock
    narrow = 1'b1;
    cycles(QUIET - 1);
    check(!locked, "no lock at the cycle before the quiet count");
    cycles(1);
    check(locked, "lock at the last cycle of the quiet count");

    // 7 cycles outside the wide window are tolerated
    narrow = 1'b0;
    wide = 1'b0;
    cycles(7);
    wide = 1'b1;
    cycles(3);
    check(locked && losses == 0, "lock holds over 7 cycles outside");

    // 8 cycles outside lose lock
    wide = 1'b0;
    cycles(8);
    wide = 1'b1;
    cycles(1);
    check(!locked && losses == 1, "loss after 8 cycles outside");

    // monitor count off by 2 or more, the first count after lock is skipped
    losses = 0;
    declare();
    check(locked, "relock");
    count_pulse(1'b1);
    cycles(2);
    check(locked && losses == 0, "first count after lock ignored");
    count_pulse(1'b0);
    cycles(2);
    check(locked && losses == 0, "good count keeps lock");
    count_pulse(1'b1);
    cycles(1);
    check(!locked && losses == 1, "flagged count loses lock at once");
    cycles(QUIET + 8);
    check(!locked, "no lock from the windows alone after a flagged count");
    count_pulse(1'b1);
    cycles(QUIET + 8);
    check(!locked, "no lock after a second flagged count");
    count_pulse(1'b0);
    cycles(QUIET + 1);
    check(locked, "lock again after a good count");

    // a lost reference loses lock
    losses = 0;
    declare();
    ref_lost = 1'b1;
    cycles(2);
    check(!locked && losses == 1, "ref_lost loses lock");
    cycles(QUIET + 8);
    check(!locked, "no lock while ref_lost");
    ref_lost = 1'b0;

    // preset clears lock without a loss
    losses = 0;
    declare();
    check(locked, "lock before preset");
    run = 1'b0;
    cycles(2);
    check(!locked && losses == 0, "preset clears lock, no loss");

    $display("lock_detector_test pass = %0d fail = %0d", passes, failures);
    if (failures != 0)
      $fatal(1, "lock_detector_test failed");
    $finish;
  end

endmodule
