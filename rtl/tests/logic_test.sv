`timescale 1ns / 1ps

module logic_test;

  localparam CONTROL = 5'h00;
  localparam DIVIDE  = 5'h04;
  localparam STATUS  = 5'h08;
  localparam BAND    = 5'h0c;
  localparam GAIN    = 5'h10;
  localparam COUNT   = 5'h14;
  localparam TRACK   = 4'd7;
  localparam FAIL    = 4'd8;

  logic        ref_clk = 1'b0;
  logic        mon_clk = 1'b0;
  logic [3:1]  mon_state = 3'b101;
  logic        rst_n = 1'b0;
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

  anitri_logic dut (.*);

  int passes = 0;
  int failures = 0;

  // ideal oscillator: band 0 fastest, taps at the window's ends and centre, loop holds 1 % past the ends
  real speed = 1.0;
  real half_span = 0.03;
  real offset = 0.0;
  bit  force_windows = 1'b0;
  bit  ref_stopped = 1'b0;
  bit  mon_stopped = 1'b0;
  real mon_phase = 0.0;
  int  position = 7;

  function automatic real centre(input int b);
    return speed * 1.9e9 * (0.981 ** b);
  endfunction

  function automatic real target;
    return (16 + p) * 50.0e6;
  endfunction

  function automatic real ratio;
    return target() / centre(band);
  endfunction

  function automatic bit inside_window;
    return ratio() >= 1.0 - half_span && ratio() <= 1.0 + half_span;
  endfunction

  function automatic real output_frequency;
    real f;
    if (preset)
      f = centre(band) * ((preset_tap == 2'd0) ? 1.0 - half_span : (preset_tap == 2'd2) ? 1.0 + half_span : 1.0);
    else if (ratio() > 1.01 + half_span)
      f = centre(band) * (1.01 + half_span);
    else if (ratio() < 0.99 - half_span)
      f = centre(band) * (0.99 - half_span);
    else
      f = target();
    return f * (1.0 + offset);
  endfunction

  // comparators and phase windows, sampled every nanosecond because the model reads globals
  always #1 begin
    hi = !preset && (ratio() > 1.0 + half_span);
    lo = !preset && (ratio() < 1.0 - half_span);
    narrow = force_windows
          || (!preset && ratio() >= 0.99 - half_span && ratio() <= 1.01 + half_span && offset == 0.0);
    wide = narrow;
  end

  always #10 if (!ref_stopped) ref_clk = ~ref_clk;

  initial begin
    #(mon_phase);
    // prescaler state, one step an output cycle, bits 1 and 3 inverted as the cell gives them
    forever begin
      if (mon_stopped) @(negedge mon_stopped);
      #(1.0e9 / output_frequency());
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
  end

  task automatic check(input bit condition, input string label);
    if (condition)
      passes++;
    else begin
      failures++;
      $display("FAIL %s (band %0d, gain %0d, locked %0b, preset %0b, time %0t)",
               label, band, gain, locked, preset, $time);
    end
  endtask

  // apb transfers, pready is always high
  task automatic apb_write(input logic [4:0] address, input logic [15:0] data, output logic error);
    @(negedge ref_clk);
    psel = 1'b1;
    pwrite = 1'b1;
    paddr = address;
    pwdata = data;
    @(negedge ref_clk);
    penable = 1'b1;
    #1 error = pslverr;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
    pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [15:0] data);
    @(negedge ref_clk);
    psel = 1'b1;
    paddr = address;
    @(negedge ref_clk);
    penable = 1'b1;
    #1 data = prdata;
    @(negedge ref_clk);
    psel = 1'b0;
    penable = 1'b0;
  endtask

  task automatic write(input logic [4:0] address, input logic [15:0] data);
    logic error;
    apb_write(address, data, error);
  endtask

  task automatic restart_part(input int n);
    speed = 1.0;
    half_span = 0.03;
    offset = 0.0;
    force_windows = 1'b0;
    mon_stopped = 1'b0;
    ref_stopped = 1'b0;
    rst_n = 1'b0;
    #100 rst_n = 1'b1;
    repeat (3) @(negedge ref_clk);
    write(DIVIDE, n[15:0]);
  endtask

  task automatic wait_locked(input real limit_ns, output real elapsed_ns);
    real started;
    started = $realtime;
    while (!locked && $realtime - started < limit_ns)
      @(negedge ref_clk);
    elapsed_ns = $realtime - started;
  endtask

  function automatic int best_band;
    int b;
    int best;
    real error;
    real best_error;
    best = 0;
    best_error = 1.0e9;
    for (b = 0; b < 64; b++) begin
      error = (target() > centre(b)) ? target() / centre(b) : centre(b) / target();
      if (error < best_error) begin
        best_error = error;
        best = b;
      end
    end
    return best;
  endfunction

  // pump code range for tap counts within one count each of the ideal ones
  task automatic gain_range(output int low, output int high);
    real span;
    int units_low;
    int units_high;
    span = 1.28e-6 * 2.0 * half_span * centre(band);
    units_low = $rtoi(dut.GAIN_CONSTANT * (16 + p) / (span + 2.0) + 0.5);
    units_high = $rtoi(dut.GAIN_CONSTANT * (16 + p) / ((span > 3.0) ? span - 2.0 : 1.0) + 0.5);
    low = (units_low - 6 < 0) ? 0 : (units_low - 6 > 31) ? 31 : units_low - 6;
    high = (units_high - 6 < 0) ? 0 : (units_high - 6 > 31) ? 31 : units_high - 6;
  endtask

  real         elapsed;
  real         worst_lock = 0.0;
  logic [15:0] value;
  logic        error;
  int          n;
  int          phase_index;
  int          ideal;
  int          gain_low;
  int          gain_high;
  int          band_before;
  int          gain_before;
  int          code_failures;

  initial begin
    // calibration and lock at every ratio, with the monitor clock's phase moved
    for (phase_index = 0; phase_index < 3; phase_index++)
      for (n = 16; n <= 20; n++) begin
        restart_part(n);
        repeat (phase_index * 7) #1.3;
        write(CONTROL, 16'h0001);
        wait_locked(25000.0, elapsed);
        ideal = best_band();
        gain_range(gain_low, gain_high);
        $display("N = %0d phase %0d: band %0d (best %0d), gain %0d (%0d to %0d), lock %.2f us",
                 n, phase_index, band, ideal, gain, gain_low, gain_high, elapsed / 1000.0);
        if (elapsed > worst_lock) worst_lock = elapsed;
        check(locked, $sformatf("lock at N = %0d", n));
        check(elapsed <= 20000.0, $sformatf("lock within 20 us at N = %0d", n));
        check(p == n - 16, "p follows N");
        check(!preset, "preset released");
        check(band >= ideal - 1 && band <= ideal + 1, $sformatf("band near the best at N = %0d", n));
        check(inside_window(), $sformatf("target inside the band's window at N = %0d", n));
        check(gain >= gain_low && gain <= gain_high, $sformatf("pump code at N = %0d", n));
        apb_read(STATUS, value);
        check(value[0] && !value[1] && !value[2] && value[11:8] == TRACK, "status after lock");
        apb_read(BAND, value);
        check(value[5:0] == band, "band readback");
        // the first monitor window after the release spans the step from the centre tap
        #3000;
        check(locked, "lock holds over the first monitor windows");
        apb_read(COUNT, value);
        check(value[11:0] >= 8 * n - 1 && value[11:0] <= 8 * n + 1 && !value[15], "monitor count after lock");
        check(!fmon_alarm, "no alarm while locked");
      end

    // target swept across a band step in eight places
    for (n = 16; n <= 20; n += 4)
      for (phase_index = 0; phase_index < 8; phase_index++) begin
        restart_part(n);
        speed = 1.0 / (0.981 ** (phase_index / 8.0));
        repeat (phase_index) #2.9;
        write(CONTROL, 16'h0001);
        wait_locked(25000.0, elapsed);
        ideal = best_band();
        $display("N = %0d step position %0d/8: band %0d (best %0d), gain %0d, lock %.2f us",
                 n, phase_index, band, ideal, gain, elapsed / 1000.0);
        if (elapsed > worst_lock) worst_lock = elapsed;
        check(locked && elapsed <= 20000.0, $sformatf("lock within 20 us, N = %0d position %0d", n, phase_index));
        check(band >= ideal - 1 && band <= ideal + 1 && inside_window(),
              $sformatf("band inside the window, N = %0d position %0d", n, phase_index));
      end
    $display("worst lock time %.2f us", worst_lock / 1000.0);

    // window spanning only 4 %, where units sit near 34 and a count of error can pass 37
    half_span = 0.02;
    code_failures = 0;
    for (phase_index = 0; phase_index < 8; phase_index++) begin
      restart_part(16);
      half_span = 0.02;
      speed = 1.0 / (0.981 ** (phase_index / 8.0));
      repeat (phase_index) #2.9;
      write(CONTROL, 16'h0001);
      wait_locked(25000.0, elapsed);
      apb_read(STATUS, value);
      if (!locked) begin
        code_failures++;
        $display("N = 16 4 %% span position %0d/8: cal_fail, units %0d", phase_index, dut.sequencer.units);
      end
      check(locked || (value[2] && dut.sequencer.units > 6'd37),
            $sformatf("4 %% span position %0d locks or fails on the code range", phase_index));
    end
    $display("code range cal_fail at a 4 %% span = %0d of 8", code_failures);
    half_span = 0.03;

    // target above the fastest band
    restart_part(20);
    speed = 0.5;
    write(CONTROL, 16'h0001);
    #25000;
    apb_read(STATUS, value);
    check(value[2] && value[11:8] == FAIL, "cal_fail above the fastest band");
    check(!locked && preset && band == 6'd0, "held in preset at band 0");

    // target below the slowest band
    restart_part(16);
    speed = 1.6;
    write(CONTROL, 16'h0001);
    #25000;
    apb_read(STATUS, value);
    check(value[2] && value[11:8] == FAIL, "cal_fail below the slowest band");
    check(!locked && preset && band == 6'd63, "held in preset at band 63");

    // monitor clock stopped during calibration
    restart_part(20);
    mon_stopped = 1'b1;
    write(CONTROL, 16'h0001);
    #6000;
    apb_read(STATUS, value);
    check(value[2] && value[6], "cal_fail and alarm with mon_clk stopped");
    check(fmon_alarm && !locked, "fmon_alarm with mon_clk stopped");

    // monitor clock stopped while locked
    restart_part(20);
    write(CONTROL, 16'h0001);
    wait_locked(25000.0, elapsed);
    check(locked && !fmon_alarm, "locked before mon_clk stops");
    mon_stopped = 1'b1;
    #6000;
    check(fmon_alarm, "fmon_alarm within two windows of mon_clk stopping");
    mon_stopped = 1'b0;
    #4000;
    check(!fmon_alarm, "alarm clears when counts return");

    // reference stopped while locked
    restart_part(20);
    write(CONTROL, 16'h0001);
    wait_locked(25000.0, elapsed);
    check(locked, "locked before the reference stops");
    #5;
    ref_stopped = 1'b1;
    #1500;
    check(!locked && fmon_alarm, "reference stopped clears locked and raises fmon_alarm");
    ref_stopped = 1'b0;
    #3000;
    apb_read(STATUS, value);
    check(value[3] && value[1], "ref_lost and loss held after the reference returns");
    write(STATUS, 16'h000a);
    apb_read(STATUS, value);
    check(!value[3] && !value[1], "ref_lost and loss cleared by writing one");

    // write of N while locked
    restart_part(20);
    check(bias_hold, "bias filter held after reset");
    write(CONTROL, 16'h0001);
    wait_locked(25000.0, elapsed);
    check(!bias_hold, "bias filter released in lock");
    band_before = band;
    write(DIVIDE, 16'd17);
    repeat (2) @(negedge ref_clk);
    check(preset && !locked, "write of N asserts preset and clears locked at once");
    check(bias_hold, "bias filter held again through the new calibration");
    wait_locked(25000.0, elapsed);
    check(locked && p == 4'd1, "relock at N = 17");
    check(band > band_before + 5, "new band for N = 17");
    apb_read(STATUS, value);
    check(!value[1], "a restart is not a loss");

    // slip hidden from the phase windows is caught by the monitor count
    offset = 0.025;
    force_windows = 1'b1;
    #4500;
    check(!locked, "monitor count off by 2 clears locked");
    apb_read(COUNT, value);
    check(value[15] && value[11:0] >= 139, "count flagged in the register");
    apb_read(STATUS, value);
    check(value[1], "loss held");
    offset = 0.0;
    force_windows = 1'b0;

    // drift while locked, die cooling makes the ring faster
    restart_part(18);
    write(CONTROL, 16'h0001);
    wait_locked(25000.0, elapsed);
    band_before = band;
    speed = speed * ratio() / (0.995 - half_span);
    #200;
    check(lo, "lo once the ring runs fast");
    #3000;
    check(band == band_before + 1, "lo raises the band code by one");
    check(!lo && !hi && locked, "back inside the window and still locked");

    // die heating makes the ring slower
    band_before = band;
    speed = speed * ratio() / (1.005 + half_span);
    #200;
    check(hi, "hi once the ring runs slow");
    #3000;
    check(band == band_before - 1, "hi lowers the band code by one");
    check(!lo && !hi && locked, "back inside the window after hi");
    apb_read(STATUS, value);
    check(!value[1], "no loss over the drift steps");

    // registers
    gain_before = gain;
    write(GAIN, {2'd0, 6'h3e, 8'd0});
    check(gain == ((gain_before < 2) ? 0 : gain_before - 2), "trim of -2");
    write(GAIN, {2'd0, 6'h1f, 8'd0});
    check(gain == 5'd31, "trim saturates the code at 31");
    write(GAIN, 16'd0);
    check(gain == gain_before, "trim of 0");
    apb_read(GAIN, value);
    check(value[4:0] == gain_before && value[13:8] == 6'd0, "gain readback");
    apb_write(5'h18, 16'hffff, error);
    check(error, "pslverr on an unmapped address");
    apb_write(5'h02, 16'hffff, error);
    check(error, "pslverr on a misaligned address");
    apb_write(DIVIDE, 16'd21, error);
    check(error && p == 4'd2, "N of 21 refused");
    apb_write(DIVIDE, 16'd15, error);
    check(error && p == 4'd2, "N of 15 refused");
    check(locked && !preset, "refused writes leave the loop alone");
    apb_read(DIVIDE, value);
    check(value == 16'd18, "divide readback");
    write(CONTROL, 16'h0000);
    repeat (3) @(negedge ref_clk);
    check(!locked && !preset, "disable releases preset and clears locked");

    $display("logic_test pass = %0d fail = %0d", passes, failures);
    if (failures != 0)
      $fatal(1, "logic_test failed");
    $finish;
  end

endmodule
