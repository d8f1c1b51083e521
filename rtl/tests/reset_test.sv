`timescale 1ns / 1ps

module reset_test;

  logic        ref_clk = 1'b0;
  logic        mon_clk = 1'b0;
  logic [3:1]  mon_state = 3'b101;
  logic        rst_n = 1'b1;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = 5'd0;
  logic [15:0] pwdata = 16'd0;
  logic        hi = 1'b0;
  logic        lo = 1'b0;
  logic        narrow = 1'b0;
  logic        wide = 1'b0;
  logic [15:0] prdata;
  logic        pready;
  logic        pslverr;
  logic [5:0]  band;
  logic [4:0]  gain;
  logic [3:0]  p;
  logic        preset;
  logic [1:0]  preset_tap;
  logic        bias_hold;
  logic        locked;
  logic        fmon_alarm;

  int unknowns = 0;

  anitri_logic dut (.*);

  always #10 ref_clk = ~ref_clk;
  always #4 mon_clk = ~mon_clk;
  always #1 mon_state = {mon_state[2:1], ~mon_state[3]};

  // every output bit, counted once for each sample
  task automatic sample(input string phase);
    logic [46:0] outputs;
    outputs = {prdata, pready, pslverr, band, gain, p, preset, preset_tap, bias_hold, locked, fmon_alarm};
    for (int i = 0; i < $bits(outputs); i++)
      if ($isunknown(outputs[i])) begin
        unknowns++;
        $display("unknown output bit %0d %s at %0t", i, phase, $time);
      end
  endtask

  initial begin
    // clocks run before the reset, so every flop starts unknown
    #53 rst_n = 1'b0;
    #200 sample("in reset");
    #47 rst_n = 1'b1;
    repeat (10) begin
      @(negedge ref_clk);
      sample("after release");
    end
    for (int address = 0; address < 32; address += 4) begin
      psel = 1'b1;
      paddr = address[4:0];
      #1 sample("reading");
      @(negedge ref_clk);
    end
    psel = 1'b0;
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
