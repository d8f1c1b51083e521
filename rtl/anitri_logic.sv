`timescale 1ns / 1ps

module anitri_logic #(
  parameter real GAIN_CONSTANT = 95.0,
  // Band 0's total capacitance in bank steps, offset over slope of the period's line in the band
  // code at the centre tap. The default is the model bench's bank fit at typ_1p20V_25C.
  parameter real BASE_CAPACITANCE = 40.08
) (
  input  logic        ref_clk,
  input  logic        mon_clk,
  input  logic [3:1]  mon_state,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [4:0]  paddr,
  input  logic [15:0] pwdata,
  input  logic        hi,
  input  logic        lo,
  input  logic        narrow,
  input  logic        wide,
  output logic [15:0] prdata,
  output logic        pready,
  output logic        pslverr,
  output logic [5:0]  band,
  output logic [4:0]  gain,
  output logic [3:0]  p,
  output logic        preset,
  output logic [1:0]  preset_tap,
  output logic        bias_hold,
  output logic        locked,
  output logic        fmon_alarm
);

  logic              rst_ref_n;
  logic              hi_sync;
  logic              lo_sync;
  logic              narrow_sync;
  logic              wide_sync;
  logic              ref_lost_mon;
  logic              ref_lost_ref;

  logic              enable;
  logic              restart;
  logic [4:0]        divide;
  logic signed [5:0] trim;

  logic              sequencer_active;
  logic              tracking;
  logic              cal_fail;
  logic [3:0]        sequencer_state;
  logic              sequencer_start;
  logic [1:0]        sequencer_window;

  logic              mon_start;
  logic [1:0]        mon_window;
  logic              mon_busy;
  logic [11:0]       count;
  logic              count_valid;
  logic              count_flag;
  logic              count_late;
  logic              mode_window;
  logic              mon_abort;
  logic              alarm;

  logic              step_up;
  logic              step_down;
  logic [4:0]        calibrated;
  logic signed [6:0] code_shift;
  logic              end_fast;
  logic              end_slow;
  logic              lock_state;
  logic              loss;

  // ref domain reset and input synchronisers
  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));

  sync2 hi_sync_stage     (.clk(ref_clk), .rst_n(rst_ref_n), .d(hi),           .q(hi_sync));
  sync2 lo_sync_stage     (.clk(ref_clk), .rst_n(rst_ref_n), .d(lo),           .q(lo_sync));
  sync2 narrow_sync_stage (.clk(ref_clk), .rst_n(rst_ref_n), .d(narrow),       .q(narrow_sync));
  sync2 wide_sync_stage   (.clk(ref_clk), .rst_n(rst_ref_n), .d(wide),         .q(wide_sync));
  sync2 ref_lost_stage    (.clk(ref_clk), .rst_n(rst_ref_n), .d(ref_lost_mon), .q(ref_lost_ref));

  registers registers (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .psel, .penable, .pwrite, .paddr, .pwdata, .prdata, .pready, .pslverr,
    .enable, .restart, .divide, .trim,
    .locked, .loss, .cal_fail, .ref_lost(ref_lost_ref), .end_fast, .end_slow,
    .preset, .sequencer_state, .band, .gain,
    .count, .count_valid, .count_flag, .mon_busy, .mon_window,
    .count_late, .alarm
  );

  sequencer #(.GAIN_CONSTANT(GAIN_CONSTANT)) sequencer (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable, .restart, .divide, .trim, .code_shift, .step_up, .step_down,
    .mon_busy, .count, .count_valid, .count_late,
    .mon_start(sequencer_start), .mon_window(sequencer_window),
    .active(sequencer_active), .tracking,
    .band, .gain, .calibrated, .preset, .preset_tap, .cal_fail, .state(sequencer_state)
  );

  // the monitor runs back to back 64-cycle windows whenever the sequencer leaves it free
  assign mon_start = sequencer_active ? sequencer_start : 1'b1;
  assign mon_window = sequencer_active ? sequencer_window : 2'd1;

  // a monitor mode window still in flight is dropped when calibration starts, to avoid a wait of
  // up to 64 cycles before the first trial
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      mode_window <= 1'b0;
    else if (mon_start && !mon_busy && !count_late)
      mode_window <= !sequencer_active;

  assign mon_abort = count_late || (sequencer_active && mode_window && mon_busy);

  frequency_monitor frequency_monitor (
    .ref_clk, .mon_clk, .mon_state, .rst_n,
    .window_select(mon_window), .start(mon_start), .abort(mon_abort), .divide,
    .count, .count_valid, .count_flag, .busy(mon_busy), .ref_lost(ref_lost_mon)
  );

  drift_tracker #(.BASE_CAPACITANCE(BASE_CAPACITANCE)) drift_tracker (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .enable(tracking && lock_state), .clear(preset),
    .hi(hi_sync), .lo(lo_sync), .band, .calibrated, .code_shift,
    .step_up, .step_down, .end_fast, .end_slow
  );

  lock_detector lock_detector (
    .clk(ref_clk), .rst_n(rst_ref_n),
    .run(tracking), .narrow(narrow_sync), .wide(wide_sync),
    .count_valid, .count_flag, .ref_lost(ref_lost_ref),
    .locked(lock_state), .loss
  );

  // The tails' bias filter stays shorted from reset until the loop is released, because through it
  // alone the tails' bias takes tens of microseconds to settle at slow, cold corners.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      bias_hold <= 1'b1;
    else
      bias_hold <= !tracking;

  // a stopped reference freezes the ref domain, so the mon domain flag acts directly
  assign locked = lock_state && !ref_lost_mon;
  assign fmon_alarm = alarm || ref_lost_mon;
  assign p = 4'(divide - 5'd16);

endmodule
