`timescale 1ns / 1fs

module loop_tb #(
  parameter real BASE_CAPACITANCE = 40.08
);

  // register map of the logic
  localparam logic [4:0] CONTROL = 5'h00;
  localparam logic [4:0] DIVIDE  = 5'h04;
  localparam logic [4:0] STATUS  = 5'h08;
  localparam STATUS_LOCKED   = 0;
  localparam STATUS_LOSS     = 1;
  localparam STATUS_CAL_FAIL = 2;
  localparam STATUS_REF_LOST = 3;
  localparam STATUS_END_FAST = 4;
  localparam STATUS_END_SLOW = 5;

  // sequencer states
  localparam IDLE = 0;
  localparam BIAS = 1;
  localparam WALK = 3;
  localparam FAIL = 8;
  localparam STATES = 9;

  // slowest start-up that the start-up bench measured, at the slow, cold, low-supply crossing
  localparam real SLOWEST_START_US = 0.988;

  // enable after power-up, as the settle bench takes it
  localparam real POWER_UP_ENABLE_US = 1.0;

  logic        ref_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [4:0]  paddr = 5'd0;
  logic [15:0] pwdata = 16'd0;
  wire  [15:0] prdata;
  wire         pready;
  wire         pslverr;
  wire  [5:0]  band;
  wire  [4:0]  gain;
  wire  [3:0]  p;
  wire         preset;
  wire  [1:0]  preset_tap;
  wire         bias_hold;
  wire         locked;
  wire         fmon_alarm;
  wire         up;
  wire         dn;
  wire         narrow;
  wire         wide;
  wire         hi;
  wire         lo;
  wire         fb_clk;
  wire         mon_clk;
  wire  [3:1]  mon_state;
  real         current;
  real         conductance;
  real         tap_voltage;
  real         vp;
  real         vctrl;
  real         phase;
  real         frequency;
  real         stamp;
  int          updates;
  real         temperature;
  real         tail_offset;
  real         tail_gain;

  anitri_logic #(.BASE_CAPACITANCE(BASE_CAPACITANCE)) dut (
    .ref_clk(ref_clk), .mon_clk(mon_clk), .mon_state(mon_state), .rst_n(rst_n),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .hi(hi), .lo(lo), .narrow(narrow), .wide(wide),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .band(band), .gain(gain), .p(p), .preset(preset), .preset_tap(preset_tap),
    .bias_hold(bias_hold), .locked(locked), .fmon_alarm(fmon_alarm)
  );

  pfd detector (.ref_clk(ref_clk), .fb_clk(fb_clk), .preset(preset), .up(up), .dn(dn),
                .narrow(narrow), .wide(wide));
  charge_pump pump (.up(up), .dn(dn), .gain(gain), .current(current));
  preset_switch switch_tap (.preset(preset), .preset_tap(preset_tap), .conductance(conductance),
                            .tap_voltage(tap_voltage));
  loop_filter filter (.current(current), .preset_conductance(conductance),
                      .preset_voltage(tap_voltage), .vp(vp), .vctrl(vctrl));
  window_comparator comparators (.vctrl(vctrl), .hi(hi), .lo(lo));
  tail_bias ring_bias (.hold(bias_hold), .offset(tail_offset), .gain(tail_gain));
  oscillator vco (.vctrl(vctrl), .band(band), .temperature(temperature), .tail_offset(tail_offset),
                  .tail_gain(tail_gain), .phase(phase), .frequency(frequency), .stamp(stamp),
                  .updates(updates));
  divider feedback (.phase(phase), .frequency(frequency), .stamp(stamp), .updates(updates),
                    .p(p), .fb_clk(fb_clk));
  prescaler monitor_divider (.phase(phase), .frequency(frequency), .stamp(stamp),
                             .updates(updates), .mon_clk(mon_clk), .mon_state(mon_state));

  string case_name;
  real   ref_frequency;
  real   temperature_ramp;
  int    divide_ratio;
  int    checks = 0;
  int    failures = 0;
  bit    ref_running = 1'b1;

  // reference clock
  initial begin
    if (!$value$plusargs("ref_frequency=%e", ref_frequency)) ref_frequency = 50e6;
    forever begin
      #(0.5e9 / ref_frequency);
      if (ref_running)
        ref_clk = !ref_clk;
    end
  end

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("ASSERTION FAILED: %s: %s", case_name, what);
    end
  endtask

  task automatic figure(input string name, input real value);
    $display("%s = %g", name, value);
  endtask

  // time in each sequencer state from the enable write
  real state_us [STATES];
  real state_since;
  int  last_state = IDLE;
  bit  tracing = 1'b0;

  always @(dut.sequencer_state) begin
    if (tracing && last_state < STATES)
      state_us[last_state] += ($realtime - state_since) * 1e-3;
    state_since = $realtime;
    last_state = dut.sequencer_state;
  end

  task automatic start_trace;
    foreach (state_us[index])
      state_us[index] = 0.0;
    state_since = $realtime;
    last_state = dut.sequencer_state;
    tracing = 1'b1;
  endtask

  task automatic print_trace;
    string names [STATES] = '{"idle", "bias", "search", "walk", "tap_low", "tap_high", "hold", "track", "fail"};
    if (last_state < STATES)
      state_us[last_state] += ($realtime - state_since) * 1e-3;
    state_since = $realtime;
    tracing = 1'b0;
    for (int index = BIAS; index < STATES; index++)
      figure({"state_", names[index], "_us"}, state_us[index]);
  endtask

  // every decision of the walk, and those after the count error changed sign or reached zero
  int walk_decisions;
  int walk_after_sign;
  bit walk_sign_seen;
  bit walk_too_fast;

  always @(posedge ref_clk)
    if (dut.sequencer.state == WALK && !dut.sequencer.mon_start
        && !(dut.sequencer.waiting && dut.sequencer.count_late)
        && (dut.sequencer.waiting ? dut.sequencer.count_valid : dut.sequencer.replay)) begin
      if (walk_sign_seen)
        walk_after_sign++;
      if (walk_decisions == 0)
        walk_too_fast = dut.sequencer.error > 0;
      else if (dut.sequencer.error == 0 || (dut.sequencer.error > 0) != walk_too_fast)
        walk_sign_seen = 1'b1;
      walk_decisions++;
    end

  // per-cycle output frequency from the preset's release, the last cycle off by 100 ppm or more
  real release_time;
  real last_unsettled;
  real last_fb_edge;
  real flag_time;
  real flag_worst;
  int  flag_cycles;
  int  narrow_misses;

  always @(negedge preset) begin
    release_time = $realtime;
    last_unsettled = $realtime;
    last_fb_edge = -1.0;
  end

  always @(posedge fb_clk) begin
    real error;
    if (last_fb_edge >= 0.0) begin
      error = 1e9 / ($realtime - last_fb_edge) / ref_frequency - 1.0;
      if (error >= 1e-4 || error <= -1e-4)
        last_unsettled = $realtime;
      if (flag_cycles > 0) begin
        if (error > flag_worst) flag_worst = error;
        if (-error > flag_worst) flag_worst = -error;
        flag_cycles--;
      end
    end
    last_fb_edge = $realtime;
  end

  always @(posedge ref_clk)
    if (flag_cycles > 0 && !narrow)
      narrow_misses++;

  // apb access
  task automatic apb_write(input logic [4:0] address, input logic [15:0] data);
    @(posedge ref_clk);
    #1 psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    @(posedge ref_clk);
    check(!pslverr, $sformatf("write of 0x%h to 0x%h refused", data, address));
    #1 psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
  endtask

  task automatic apb_read(input logic [4:0] address, output logic [15:0] data);
    @(posedge ref_clk);
    #1 psel = 1'b1; pwrite = 1'b0; paddr = address;
    @(posedge ref_clk);
    #1 penable = 1'b1;
    @(posedge ref_clk);
    data = prdata;
    #1 psel = 1'b0; penable = 1'b0;
  endtask

  task automatic read_status(output logic [15:0] status);
    apb_read(STATUS, status);
  endtask

  // oscillator phase at this instant, in output cycles
  function automatic real phase_now;
    return phase + frequency * ($realtime - stamp) * 1e-9;
  endfunction

  // ends of the specification's temperature range
  localparam real COLD = -40.0;
  localparam real HOT = 125.0;

  // temperatures inside the range at which the temperature factor equals factor, count of them
  // in first and second
  task automatic temperatures_for_factor(input real factor, output int count, output real first,
                                         output real second);
    real a;
    real b;
    real c;
    real root;
    real discriminant;
    a = vco.temp_coefficient2;
    b = vco.temp_coefficient;
    c = 1.0 - factor;
    count = 0;
    if (a == 0.0) begin
      if (b != 0.0) begin
        root = 25.0 - c / b;
        if (root >= COLD && root <= HOT) begin
          first = root;
          count = 1;
        end
      end
      return;
    end
    discriminant = b * b - 4.0 * a * c;
    if (discriminant < 0.0)
      return;
    for (int sign = -1; sign <= 1; sign += 2) begin
      root = 25.0 + (-b + sign * $sqrt(discriminant)) / (2.0 * a);
      if (root >= COLD && root <= HOT) begin
        if (count == 0)
          first = root;
        else
          second = root;
        count++;
      end
    end
  endtask

  // the temperature nearest 25 C inside the range that puts the target halfway between two
  // adjacent bands at the centre tap; found stays clear when no temperature does
  task automatic find_band_edge(input real target, output int edge_band, output real edge_temperature,
                                output bit found);
    real centre;
    real first;
    real second;
    real root;
    int count;
    centre = switch_tap.tap_centre;
    found = 1'b0;
    edge_band = 0;
    edge_temperature = 25.0;
    for (int b = 0; b < 63; b++) begin
      temperatures_for_factor(target / $sqrt(vco.table_lookup(b, centre) * vco.table_lookup(b + 1, centre)),
                              count, first, second);
      for (int k = 0; k < count; k++) begin
        root = (k == 0) ? first : second;
        if (!found || (root - 25.0) * (root - 25.0) < (edge_temperature - 25.0) * (edge_temperature - 25.0)) begin
          found = 1'b1;
          edge_band = b;
          edge_temperature = root;
        end
      end
    end
  endtask

  // enable to locked, with the time from the enable write to the lock flag
  task automatic start_loop(input int ratio, output real lock_us, output bit got_lock,
                            input real limit_us);
    real start;
    apb_write(DIVIDE, 16'(ratio));
    walk_decisions = 0;
    walk_after_sign = 0;
    walk_sign_seen = 1'b0;
    apb_write(CONTROL, 16'h0001);
    start = $realtime;
    start_trace();
    got_lock = 1'b0;
    fork
      begin
        wait (locked === 1'b1);
        got_lock = 1'b1;
      end
      #(limit_us * 1e3);
    join_any
    disable fork;
    lock_us = ($realtime - start) * 1e-3;
  endtask

  // average output frequency over a number of reference cycles, against N times the reference
  task automatic frequency_error(input int cycles, output real error);
    real first;
    real last;
    @(posedge fb_clk);
    first = $realtime;
    repeat (cycles) @(posedge fb_clk);
    last = $realtime;
    error = (cycles * 1e9 / (last - first)) / ref_frequency - 1.0;
  endtask

  // from the flag, 100 cycles of the output within 100 ppm and the phase inside the narrow window
  task automatic settled_check;
    flag_time = $realtime;
    flag_worst = 0.0;
    narrow_misses = 0;
    flag_cycles = 100;
    wait (flag_cycles == 0);
    figure("release_to_100ppm_us", (last_unsettled - release_time) * 1e-3);
    figure("release_to_flag_us", (flag_time - release_time) * 1e-3);
    figure("flag_worst_ppm", flag_worst * 1e6);
    figure("flag_narrow_misses", narrow_misses);
    check(last_unsettled < flag_time, "lock flag before the output stayed within 100 ppm");
    check(narrow_misses == 0, "phase outside the narrow window after the lock flag");
  endtask

  task automatic lock_case(input int ratio);
    real lock_us;
    real error;
    bit got_lock;
    logic [15:0] status;
    start_loop(ratio, lock_us, got_lock, 60.0);
    check(got_lock, $sformatf("no lock at N = %0d within 60 us", ratio));
    figure("lock_us", lock_us);
    figure("band", band);
    figure("code", gain);
    print_trace();
    check(state_us[BIAS] > SLOWEST_START_US, "bias wait not longer than the slowest start");
    fork
      settled_check();
    join_none
    frequency_error(100, error);
    figure("frequency_error_ppm", error * 1e6);
    check(error < 1e-4 && error > -1e-4, "output frequency off N times the reference");
    #5000;
    check(locked === 1'b1, "lock lost in the 5 us after lock");
    frequency_error(100, error);
    figure("settled_error_ppm", error * 1e6);
    check(error < 1e-5 && error > -1e-5, "output frequency off N times the reference 5 us after lock");
    read_status(status);
    check(!status[STATUS_CAL_FAIL], "cal_fail set on a lock case");
    check(status[STATUS_LOCKED], "status register does not show the lock");
  endtask

  task automatic calibration_fail_case(input int ratio);
    real lock_us;
    bit got_lock;
    bit ever_locked;
    logic [15:0] status;
    ever_locked = 1'b0;
    fork
      begin
        start_loop(ratio, lock_us, got_lock, 40.0);
      end
      forever @(posedge locked) ever_locked = 1'b1;
    join_any
    disable fork;
    read_status(status);
    figure("target_ghz", ratio * ref_frequency * 1e-9);
    figure("cal_fail", status[STATUS_CAL_FAIL]);
    figure("band", band);
    check(status[STATUS_CAL_FAIL], "cal_fail not set with the target beyond the bank");
    check(!ever_locked && !got_lock, "locked asserted with the target beyond the bank");
  endtask

  task automatic monitor_stopped_case;
    real lock_us;
    real start;
    bit got_lock;
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock before the output was stopped");
    force mon_clk = 1'b0;
    start = $realtime;
    fork
      wait (fmon_alarm === 1'b1);
      #10000;
    join_any
    disable fork;
    figure("alarm_us", ($realtime - start) * 1e-3);
    check(fmon_alarm === 1'b1, "fmon_alarm not raised within 10 us of mon_clk stopping");
    release mon_clk;
  endtask

  // mon_clk replaced by a clock 2 % fast while the loop itself stays locked
  logic offset_clk = 1'b0;
  bit   offset_running = 1'b0;

  task automatic monitor_offset_case;
    real lock_us;
    real start;
    bit got_lock;
    logic [15:0] status;
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock before the monitor input was offset");
    offset_running = 1'b1;
    fork
      while (offset_running) begin
        #(4e9 / (20 * ref_frequency * 1.02));
        offset_clk = !offset_clk;
      end
    join_none
    force mon_clk = offset_clk;
    start = $realtime;
    fork
      wait (locked === 1'b0);
      #8000;
    join_any
    disable fork;
    figure("loss_us", ($realtime - start) * 1e-3);
    check(locked === 1'b0, "locked still asserted 8 us after the monitor count went 2 % high");
    offset_running = 1'b0;
    release mon_clk;
    read_status(status);
    figure("loss_flag", status[STATUS_LOSS]);
    check(status[STATUS_LOSS], "loss not recorded in the status register");
  endtask

  task automatic reference_stopped_case;
    real lock_us;
    real start;
    bit got_lock;
    logic [15:0] status;
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock before the reference was stopped");
    @(negedge ref_clk);
    ref_running = 1'b0;
    start = $realtime;
    fork
      wait (locked === 1'b0 && fmon_alarm === 1'b1);
      #5000;
    join_any
    disable fork;
    figure("alarm_us", ($realtime - start) * 1e-3);
    check(locked === 1'b0, "locked still asserted 5 us after the reference stopped");
    check(fmon_alarm === 1'b1, "fmon_alarm not raised within 5 us of the reference stopping");
    #2000;
    ref_running = 1'b1;
    repeat (4) @(posedge ref_clk);
    read_status(status);
    figure("ref_lost", status[STATUS_REF_LOST]);
    check(status[STATUS_REF_LOST], "ref_lost not recorded in the status register");
  endtask

  task automatic divide_change_case;
    real lock_us;
    real relock_us;
    real start;
    real error;
    bit got_lock;
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock at N = 20 before the change");
    apb_write(DIVIDE, 16'd16);
    start = $realtime;
    fork
      wait (locked === 1'b0);
      #1000;
    join_any
    disable fork;
    check(locked === 1'b0, "locked still asserted 1 us after the change of N");
    fork
      wait (locked === 1'b1);
      #60000;
    join_any
    disable fork;
    relock_us = ($realtime - start) * 1e-3;
    figure("relock_us", relock_us);
    check(locked === 1'b1, "no relock at N = 16 within 60 us");
    frequency_error(100, error);
    figure("frequency_error_ppm", error * 1e6);
    check(error < 1e-4 && error > -1e-4, "output not at 16 times the reference after the change");
    figure("band", band);
  endtask

  // the target halfway between two adjacent bands at the centre tap, set by the temperature
  task automatic band_edge_case(input int ratio, input bit walk_checks);
    real lock_us;
    real edge_temperature;
    bit got_lock;
    bit found;
    int edge_band;
    find_band_edge(ratio * ref_frequency, edge_band, edge_temperature, found);
    figure("edge_found", found);
    if (!found) begin
      // a flat oscillator can keep every band edge outside the range, so the case has nothing to lock
      $display("note: no temperature from %0.0f to %0.0f C puts %0.4g GHz halfway between two bands",
               COLD, HOT, ratio * ref_frequency * 1e-9);
      check(!walk_checks, "no band edge for the walk");
      return;
    end
    temperature = edge_temperature;
    figure("edge_band", edge_band);
    figure("edge_temperature", edge_temperature);
    start_loop(ratio, lock_us, got_lock, 60.0);
    check(got_lock, $sformatf("no lock at N = %0d with the target at a band edge", ratio));
    figure("lock_us", lock_us);
    figure("band", band);
    figure("code", gain);
    print_trace();
    figure("walk_decisions", walk_decisions);
    figure("walk_sign_change", walk_sign_seen);
    figure("walk_after_sign", walk_after_sign);
    check(walk_after_sign == 0, "the walk went on after the count error changed sign");
    if (walk_checks) begin
      check(walk_sign_seen, "no change of sign in a walk across a band edge");
      check(band == edge_band || band == edge_band + 1, "walk ended away from the two bands at the edge");
    end
    if (got_lock)
      settled_check();
  endtask

  // the ring held still after enable, as at power-up
  task automatic bias_wait_case(input real start_us);
    real lock_us;
    real start;
    real left_bias;
    int counts;
    int running;
    bit got_lock;
    bit ever_locked;
    logic [15:0] status;
    force mon_clk = 1'b0;
    counts = 0;
    running = 0;
    left_bias = -1.0;
    ever_locked = 1'b0;
    fork
      begin
        wait (dut.sequencer_state == BIAS);
        start = $realtime;
        if (start_us <= 10.0) begin
          #(start_us * 1e3);
          release mon_clk;
        end
      end
      forever @(posedge ref_clk)
        if (dut.sequencer_state == BIAS && dut.count_valid) begin
          counts++;
          if (dut.sequencer.running)
            running++;
        end
      begin
        wait (dut.sequencer_state != IDLE);
        wait (dut.sequencer_state != BIAS);
        left_bias = $realtime;
      end
      forever @(posedge locked) ever_locked = 1'b1;
    join_none
    start_loop(20, lock_us, got_lock, start_us > 10.0 ? 10.0 : 60.0);
    disable fork;
    release mon_clk;
    read_status(status);
    figure("ring_start_us", start_us);
    figure("bias_counts", counts);
    figure("bias_wait_us", left_bias < 0.0 ? -1.0 : (left_bias - start) * 1e-3);
    figure("cal_fail", status[STATUS_CAL_FAIL]);
    if (start_us > 10.0) begin
      check(status[STATUS_CAL_FAIL] && status[11:8] == FAIL, "no cal_fail without a count");
      check(preset === 1'b1 && preset_tap == 2'd1, "preset not held at the centre tap on cal_fail");
      check(!ever_locked, "locked asserted without a count");
      check(left_bias > 0.0 && (left_bias - start) * 1e-3 < 3.0, "the wait did not end within two windows");
    end else begin
      check(got_lock, "no lock after a late start");
      check(!status[STATUS_CAL_FAIL], "cal_fail after a late start");
      check((left_bias - start) * 1e-3 > start_us, "the wait ended before the ring started");
      check(counts == 2 && running == 1, "the wait did not end on the first count in range");
      figure("lock_us", lock_us);
    end
  endtask

  // the filter's release and the tail bias just after it
  real hold_fall_time = -1.0;
  real release_offset;

  always @(negedge bias_hold) begin
    hold_fall_time = $realtime;
    #1 release_offset = tail_offset;
  end

  // enable shortly after power-up, with the ring's tail bias still settling
  task automatic power_up_case(input int ratio);
    real start;
    real lock_us;
    real enable_offset;
    bit got_lock;
    logic [15:0] status;
    apb_write(DIVIDE, 16'(ratio));
    // the enable write ends on the second or third reference edge after it begins
    #(POWER_UP_ENABLE_US * 1e3 - 2.5e9 / ref_frequency - $realtime);
    apb_write(CONTROL, 16'h0001);
    start = $realtime;
    enable_offset = tail_offset;
    start_trace();
    got_lock = 1'b0;
    fork
      begin
        wait (locked === 1'b1);
        got_lock = 1'b1;
      end
      wait (dut.sequencer_state == FAIL);
      #60000;
    join_any
    disable fork;
    lock_us = got_lock ? ($realtime - start) * 1e-3 : 60.0;
    read_status(status);
    figure("enable_us", start * 1e-3);
    figure("lock_us", lock_us);
    figure("cal_fail", status[STATUS_CAL_FAIL]);
    figure("band", band);
    figure("code", gain);
    print_trace();
    figure("tail_offset_enable_mv", enable_offset * 1e3);
    figure("hold_release_us", hold_fall_time < start ? -1.0 : (hold_fall_time - start) * 1e-3);
    figure("tail_offset_release_mv", hold_fall_time < start ? 0.0 : release_offset * 1e3);
    figure("tail_offset_lock_mv", tail_offset * 1e3);
    check(got_lock, $sformatf("no lock at N = %0d after power-up", ratio));
    check(lock_us <= 20.0, "lock after power-up took longer than 20 us");
    check(!status[STATUS_CAL_FAIL], "cal_fail after power-up");
  endtask

  // ramp the temperature by steps of 0.01 C until it reaches the end value
  task automatic ramp(input real to, input real rate);
    real step_ns;
    step_ns = 0.01 / rate * 1e3;
    while ((to > temperature && to - temperature > 0.005) || (to < temperature && temperature - to > 0.005)) begin
      #(step_ns);
      temperature = (to > temperature) ? temperature + 0.01 : temperature - 0.01;
    end
    temperature = to;
  endtask

  // the target inside an end band, then the die drifts past that end of the bank
  task automatic end_stop_case(input bit fast_end);
    int start_band;
    int lowest;
    int highest;
    real lock_us;
    bit got_lock;
    logic [15:0] status;
    start_band = fast_end ? 1 : 62;
    temperature = fast_end ? -40.0 : 125.0;
    ref_frequency = vco.output_frequency(start_band, switch_tap.tap_centre, temperature) / 20.0;
    figure("target_ghz", ref_frequency * 20e-9);
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock next to the end of the bank");
    figure("lock_us", lock_us);
    lowest = band;
    highest = band;
    fork
      ramp(fast_end ? 60.0 : 25.0, temperature_ramp);
      forever @(band) begin
        if (band < lowest) lowest = band;
        if (band > highest) highest = band;
      end
    join_any
    disable fork;
    read_status(status);
    figure("band", band);
    figure("end_flag", fast_end ? status[STATUS_END_FAST] : status[STATUS_END_SLOW]);
    if (fast_end) begin
      check(band == 0, "band not at the fast end after heating past it");
      check(highest <= start_band, "band moved the wrong way while heating");
      check(status[STATUS_END_FAST], "end_fast not flagged at band 0");
    end else begin
      check(band == 63, "band not at the slow end after cooling past it");
      check(lowest >= start_band, "band moved the wrong way while cooling");
      check(status[STATUS_END_SLOW], "end_slow not flagged at band 63");
    end
  endtask

  // The pump code follows the band from the calibrated code and band, the bank's capacitance being
  // linear in the code. Either neighbour of a half code passes.
  int code_units;
  int code_band;
  int code_checks;
  int code_misses;
  int code_lowest;
  int code_highest;

  function automatic bit code_follows(input int code_now, input int at_band);
    real exact;
    exact = code_units * (BASE_CAPACITANCE + at_band) / (BASE_CAPACITANCE + code_band) - 6.0;
    if (exact > 31.0) exact = 31.0;
    if (exact < 0.0) exact = 0.0;
    return (code_now - exact) <= 0.501 && (exact - code_now) <= 0.501;
  endfunction

  task automatic follow_code;
    code_units = gain + 6;
    code_band = band;
    code_checks = 0;
    code_misses = 0;
    code_lowest = gain;
    code_highest = gain;
    forever begin
      @(band);
      repeat (3) @(posedge ref_clk);
      code_checks++;
      if (!code_follows(gain, band)) begin
        code_misses++;
        $display("note: code %0d at band %0d, calibrated %0d at band %0d", gain, band, code_units - 6, code_band);
      end
      if (gain < code_lowest) code_lowest = gain;
      if (gain > code_highest) code_highest = gain;
    end
  endtask

  task automatic code_figures(input string prefix);
    figure({prefix, "code_checks"}, code_checks);
    figure({prefix, "code_misses"}, code_misses);
    figure({prefix, "code_lowest"}, code_lowest);
    figure({prefix, "code_highest"}, code_highest);
    check(code_misses == 0, "pump code off the bank's capacitance ratio after a band step");
  endtask

  // locked at 25 C, then the die heated or cooled towards the end that moves the oscillator most
  task automatic code_step_case;
    real lock_us;
    real far;
    real hot_change;
    real cold_change;
    int start_band;
    int steps;
    bit got_lock;
    hot_change = $ln(vco.temperature_factor(HOT) / vco.temperature_factor(25.0));
    cold_change = $ln(vco.temperature_factor(COLD) / vco.temperature_factor(25.0));
    far = (hot_change * hot_change >= cold_change * cold_change) ? HOT : COLD;
    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, "no lock before the ramp");
    figure("lock_us", lock_us);
    start_band = band;
    steps = 0;
    fork
      ramp(far, temperature_ramp);
      follow_code();
      forever @(band) steps++;
    join_any
    disable fork;
    figure("ramp_end_temperature", far);
    figure("band_start", start_band);
    figure("band", band);
    figure("band_steps", steps);
    figure("code", gain);
    code_figures("");
    check(steps >= 2, "fewer than two band steps in the ramp");
    check(code_highest != code_lowest, "pump code did not move with the band");
    check((band > start_band) == (gain > code_units - 6) || gain == code_units - 6,
          "pump code moved against the band");
    check(locked === 1'b1, "lock lost in the ramp");
  endtask

  // largest change of the temperature factor over the range seen from one end of it, as a log ratio
  // so that both ends of a monotonic oscillator give the same
  function automatic real factor_excursion(input real from);
    real start;
    real change;
    real largest;
    start = vco.temperature_factor(from);
    largest = 0.0;
    for (real t = COLD; t <= HOT + 0.25; t += 0.5) begin
      change = $ln(vco.temperature_factor(t) / start);
      if (change < 0.0)
        change = -change;
      if (change > largest)
        largest = change;
    end
    return largest;
  endfunction

  // a full ramp over the range and back, with slips, loss flags and recovery after each band step
  task automatic drift_case;
    real lock_us;
    bit got_lock;
    real start_phase;
    real error;
    real slip_reference;
    real step_time;
    real last_outside;
    real last_edge;
    real recover_us;
    real period_frequency;
    real target;
    real start;
    real far;
    int slips;
    int lost;
    int steps;
    int k;
    int start_band;

    // The ramp starts at the end of the range from which the oscillator moves furthest, and the
    // target sits at the centre tap of the band nearest 20 times the reference there. A flat or
    // non-monotonic oscillator then still pushes vctrl through a window end.
    start = (factor_excursion(HOT) > factor_excursion(COLD) + 1e-9) ? HOT : COLD;
    far = (start == HOT) ? COLD : HOT;
    temperature = start;
    start_band = 0;
    for (int b = 1; b < 64; b++)
      if ((vco.output_frequency(b, switch_tap.tap_centre, start) - 20.0 * ref_frequency) ** 2
          < (vco.output_frequency(start_band, switch_tap.tap_centre, start) - 20.0 * ref_frequency) ** 2)
        start_band = b;
    ref_frequency = vco.output_frequency(start_band, switch_tap.tap_centre, start) / 20.0;
    figure("drift_start_temperature", start);
    figure("drift_excursion_pct", ($exp(factor_excursion(start)) - 1.0) * 100.0);
    figure("target_ghz", 20.0 * ref_frequency * 1e-9);

    start_loop(20, lock_us, got_lock, 60.0);
    check(got_lock, $sformatf("no lock at %0.0f C before the ramp", start));
    figure("lock_us", lock_us);
    #2000;
    target = 20 * ref_frequency;
    slips = 0;
    lost = 0;
    steps = 0;
    recover_us = 0.0;
    slip_reference = 0.0;
    step_time = -1.0;
    last_outside = -1.0;
    k = 0;
    @(posedge ref_clk);
    start_phase = phase_now();
    @(posedge fb_clk);
    last_edge = $realtime;
    fork
      begin
        ramp(far, temperature_ramp);
        ramp(start, temperature_ramp);
      end
      forever @(posedge ref_clk) begin
        k++;
        error = (phase_now() - start_phase) / 20.0 - k;
        if (error - slip_reference > 1.0) begin
          slips++;
          slip_reference += 1.0;
        end else if (error - slip_reference < -1.0) begin
          slips++;
          slip_reference -= 1.0;
        end
      end
      forever @(negedge locked) lost++;
      follow_code();
      forever @(band) begin
        if (step_time >= 0.0 && last_outside > step_time && last_outside - step_time > recover_us * 1e3)
          recover_us = (last_outside - step_time) * 1e-3;
        step_time = $realtime;
        steps++;
      end
      forever @(posedge fb_clk) begin
        period_frequency = 20.0e9 / ($realtime - last_edge);
        last_edge = $realtime;
        if (period_frequency > 1.005 * target || period_frequency < 0.995 * target)
          last_outside = $realtime;
      end
    join_any
    disable fork;
    if (step_time >= 0.0 && last_outside > step_time && last_outside - step_time > recover_us * 1e3)
      recover_us = (last_outside - step_time) * 1e-3;
    figure("drift_slips", slips);
    figure("drift_lost", lost);
    figure("drift_recover_us", recover_us);
    figure("drift_band_steps", steps);
    code_figures("drift_");
    check(slips == 0, "cycle slip during the ramp");
    check(lost == 0, "loss of lock during the ramp");
    check(recover_us <= 2.0, "output not back within 0.5 % in 2 us after a band step");
    check(steps > 0, "no band step during the ramp");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name))
      $fatal(1, "+case=NAME is required");
    if (!$value$plusargs("temperature=%e", temperature)) temperature = 25.0;
    if (!$value$plusargs("temperature_ramp=%e", temperature_ramp) || temperature_ramp <= 0.0)
      temperature_ramp = 1.0;
    if (!$value$plusargs("divide=%d", divide_ratio)) divide_ratio = 20;

    // The ring is still at power-up, so no mon_clk edge resets the monitor's domain. The reset's level
    // clears it in silicon, and here it needs an edge, made 1 ns after time 0.
    if (case_name == "power_up") begin
      rst_n = 1'b1;
      #1 rst_n = 1'b0;
    end

    // reset released synchronously after ten reference cycles
    repeat (10) @(posedge ref_clk);
    rst_n = 1'b1;
    repeat (5) @(posedge ref_clk);

    if (case_name == "lock")
      lock_case(divide_ratio);
    else if (case_name == "cal_above" || case_name == "cal_below")
      calibration_fail_case(divide_ratio);
    else if (case_name == "mon_stopped")
      monitor_stopped_case();
    else if (case_name == "mon_offset")
      monitor_offset_case();
    else if (case_name == "ref_stopped")
      reference_stopped_case();
    else if (case_name == "divide_change")
      divide_change_case();
    else if (case_name == "band_edge")
      band_edge_case(divide_ratio, 1'b0);
    else if (case_name == "walk")
      band_edge_case(divide_ratio, 1'b1);
    else if (case_name == "bias_late")
      bias_wait_case(SLOWEST_START_US);
    else if (case_name == "bias_no_count")
      bias_wait_case(1e3);
    else if (case_name == "code_step")
      code_step_case();
    else if (case_name == "end_fast")
      end_stop_case(1'b1);
    else if (case_name == "end_slow")
      end_stop_case(1'b0);
    else if (case_name == "drift")
      drift_case();
    else if (case_name == "power_up")
      power_up_case(divide_ratio);
    else
      $fatal(1, "unknown case %s", case_name);

    figure("checks", checks);
    figure("checks_failed", failures);
    $finish;
  end

endmodule
