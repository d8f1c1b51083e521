`timescale 1ns / 1ps

module sequencer #(
  parameter real GAIN_CONSTANT = 95.0,
  // a 64-cycle count of 56 to 304 is 0.35 to 1.9 GHz
  parameter RUNNING_LOW = 56,
  parameter RUNNING_HIGH = 304,
  parameter BAND_SETTLE = 1,    // ring settles in 20 ns
  parameter TAP_SETTLE = 1,     // vctrl settles in a few ns
  parameter GATE_MARGIN = 2,    // last counted edge is two mon cycles after the gate
  parameter HOLD_CYCLES = 88,   // three time constants of C1 with R1 and the switch at slow
  parameter WALK_STEPS = 3
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              enable,
  input  logic              restart,
  input  logic [4:0]        divide,
  input  logic signed [5:0] trim,
  input  logic signed [6:0] code_shift,
  input  logic              step_up,
  input  logic              step_down,
  input  logic              mon_busy,
  input  logic [11:0]       count,
  input  logic              count_valid,
  input  logic              count_late,
  output logic              mon_start,
  output logic [1:0]        mon_window,
  output logic              active,
  output logic              tracking,
  output logic [5:0]        band,
  output logic [4:0]        gain,
  output logic [4:0]        calibrated,
  output logic              preset,
  output logic [1:0]        preset_tap,
  output logic              cal_fail,
  output logic [3:0]        state
);

  localparam IDLE     = 4'd0;
  localparam BIAS     = 4'd1;
  localparam SEARCH   = 4'd2;
  localparam WALK     = 4'd3;
  localparam TAP_LOW  = 4'd4;
  localparam TAP_HIGH = 4'd5;
  localparam HOLD     = 4'd6;
  localparam TRACK    = 4'd7;
  localparam FAIL     = 4'd8;

  localparam TAP_LOW_CODE    = 2'd0;
  localparam TAP_CENTRE_CODE = 2'd1;
  localparam TAP_HIGH_CODE   = 2'd2;

  localparam WINDOW_32  = 2'd0;
  localparam WINDOW_64  = 2'd1;
  // 64 reference cycles, counted in oscillator cycles
  localparam WINDOW_TAP = 2'd3;

  // gain constant in units of 1/256
  localparam integer GAIN_SCALED = $rtoi(GAIN_CONSTANT * 256.0 + 0.5);

  logic [7:0]         timer;
  logic               waiting;
  logic [2:0]         bit_index;
  logic [1:0]         steps;
  logic               walk_up;
  logic [5:0]         best_band;
  logic [12:0]        best_error;
  logic [11:0]        count_low;
  logic [11:0]        count_high;
  logic [25:0]        remainder;
  logic [25:0]        denominator;
  logic [5:0]         units;
  logic [2:0]         division_step;
  logic               dividing;
  logic signed [6:0]  code;
  logic               enable_last;
  logic               replay;
  logic [5:0]         trial1_band;
  logic [11:0]        trial1_count;
  logic [5:0]         trial0_band;
  logic [11:0]        trial0_count;
  logic [5:0]         searched;
  logic [5:0]         next_band;
  logic               next_known;

  logic [11:0]        measured;
  logic [12:0]        target;
  logic signed [13:0] error;
  logic [12:0]        error_size;
  logic               too_fast;
  logic               at_slow_end;
  logic               at_fast_end;
  logic signed [7:0]  trimmed;
  logic               running;
  logic               second_window;
  logic [12:0]        tap_target;
  logic [11:0]        tap_span;

  // the walk reuses the 64-cycle counts of the last two search trials
  assign measured = !replay ? count : (band == trial0_band) ? trial0_count : trial1_count;
  assign searched = (error < 0) ? {band[5:1], 1'b0} : band;
  assign next_band = too_fast ? band + 6'd1 : band - 6'd1;
  assign next_known = (next_band == trial0_band) || (next_band == trial1_band);
  assign target = {6'd0, divide, 2'd0} << mon_window;
  assign error = $signed({2'b00, measured}) - $signed({1'b0, target});
  assign error_size = (error < 0) ? 13'(-error) : 13'(error);
  assign too_fast = (error > 0);
  assign at_slow_end = (band == 6'd63);
  assign at_fast_end = (band == 6'd0);
  assign tap_target = {2'd0, divide, 6'd0};
  assign tap_span = count_high - count_low;

  // The bank gives 0.37 to 1.84 GHz over the corners with vctrl anywhere in 0.1 to 0.9 vdd. A
  // count outside that, with some room, comes from a ring that is stopped, partly started or not
  // yet in its mode, so the wait goes on with another window.
  assign running = count >= 12'(RUNNING_LOW) && count <= 12'(RUNNING_HIGH);

  // pump code with the drift tracker's shift and the signed trim, saturated
  assign calibrated = code[4:0];
  assign trimmed = {code[6], code} + {code_shift[6], code_shift} + {{2{trim[5]}}, trim};
  assign gain = (trimmed < 0) ? 5'd0 : (trimmed > 31) ? 5'd31 : trimmed[4:0];

  assign active = (state == BIAS) || (state == SEARCH) || (state == WALK) || (state == TAP_LOW)
               || (state == TAP_HIGH) || (state == HOLD);
  assign tracking = (state == TRACK);

  // the start is combinational, so the gate rises on the next edge
  assign mon_start = ((state == BIAS) || (state == SEARCH) || (state == WALK) || (state == TAP_LOW)
                    || (state == TAP_HIGH))
                  && enable && !restart && !waiting && !replay && timer == 8'd0 && !mon_busy;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= IDLE;
      timer <= 8'd0;
      waiting <= 1'b0;
      bit_index <= 3'd5;
      steps <= 2'd0;
      walk_up <= 1'b0;
      best_band <= 6'd32;
      best_error <= 13'd0;
      count_low <= 12'd0;
      count_high <= 12'd0;
      remainder <= 26'd0;
      denominator <= 26'd0;
      units <= 6'd0;
      division_step <= 3'd0;
      dividing <= 1'b0;
      code <= 7'sd0;
      enable_last <= 1'b0;
      replay <= 1'b0;
      trial1_band <= 6'd0;
      trial1_count <= 12'd0;
      trial0_band <= 6'd0;
      trial0_count <= 12'd0;
      band <= 6'd32;
      preset <= 1'b0;
      preset_tap <= TAP_CENTRE_CODE;
      mon_window <= WINDOW_64;
      cal_fail <= 1'b0;
      second_window <= 1'b0;
    end else begin
      enable_last <= enable;
      if (timer != 8'd0)
        timer <= timer - 8'd1;

      if (!enable) begin
        state <= IDLE;
        preset <= 1'b0;
        preset_tap <= TAP_CENTRE_CODE;
        waiting <= 1'b0;
        replay <= 1'b0;
        dividing <= 1'b0;
      end else if ((enable && !enable_last) || (restart && state == IDLE)) begin
        state <= BIAS;
        mon_window <= WINDOW_64;
        waiting <= 1'b0;
        second_window <= 1'b0;
        cal_fail <= 1'b0;
      end else if (restart && state != BIAS) begin
        // a new divide ratio starts over from the search, the bias is already up
        state <= SEARCH;
        band <= 6'b100000;
        bit_index <= 3'd5;
        mon_window <= WINDOW_32;
        preset <= 1'b1;
        preset_tap <= TAP_CENTRE_CODE;
        timer <= 8'(BAND_SETTLE);
        waiting <= 1'b0;
        replay <= 1'b0;
        dividing <= 1'b0;
        cal_fail <= 1'b0;
      end else begin
        case (state)
          // The bias starts at power-up, so the wait ends on the first count of a running ring. A
          // ring that starts late spoils one window at most, so the second count out of range fails.
          BIAS:
            if (mon_start)
              waiting <= 1'b1;
            else if (waiting && (count_late || (count_valid && !running && second_window))) begin
              state <= FAIL;
              cal_fail <= 1'b1;
              preset <= 1'b1;
              preset_tap <= TAP_CENTRE_CODE;
              waiting <= 1'b0;
            end else if (waiting && count_valid && !running) begin
              waiting <= 1'b0;
              second_window <= 1'b1;
            end else if (waiting && count_valid) begin
              state <= SEARCH;
              band <= 6'b100000;
              bit_index <= 3'd5;
              mon_window <= WINDOW_32;
              preset <= 1'b1;
              preset_tap <= TAP_CENTRE_CODE;
              timer <= 8'(BAND_SETTLE);
              waiting <= 1'b0;
            end

          SEARCH, WALK, TAP_LOW, TAP_HIGH:
            if (mon_start) begin
              waiting <= 1'b1;
              // tap windows time their own gate
              if (state == TAP_LOW || state == TAP_HIGH)
                timer <= 8'd64 + 8'(GATE_MARGIN);
            end else if (waiting && count_late) begin
              state <= FAIL;
              cal_fail <= 1'b1;
              preset_tap <= TAP_CENTRE_CODE;
              waiting <= 1'b0;
            end else if (waiting && !count_valid) begin
              // the next tap goes on two cycles after the gate closes, when the mon domain has
              // counted its last edge, so it settles while the count crosses back
              if (timer == 8'd1 && state == TAP_LOW)
                preset_tap <= TAP_HIGH_CODE;
              else if (timer == 8'd1 && state == TAP_HIGH)
                preset_tap <= TAP_CENTRE_CODE;
            end else if (waiting || replay) begin
              waiting <= 1'b0;
              replay <= 1'b0;
              case (state)
                SEARCH: begin
                  // a count above target means too fast, so the bit stays set
                  if (error < 0)
                    band[bit_index] <= 1'b0;
                  if (bit_index == 3'd1) begin
                    trial1_band <= band;
                    trial1_count <= count;
                  end
                  if (bit_index == 3'd0) begin
                    trial0_band <= band;
                    trial0_count <= count;
                    state <= WALK;
                    mon_window <= WINDOW_64;
                    steps <= 2'd0;
                    timer <= 8'(BAND_SETTLE);
                    replay <= (searched == band) || (searched == trial1_band);
                  end else begin
                    band[bit_index - 3'd1] <= 1'b1;
                    bit_index <= bit_index - 3'd1;
                    if (bit_index == 3'd2)
                      mon_window <= WINDOW_64;
                    timer <= 8'(BAND_SETTLE);
                  end
                end

                WALK:
                  if (steps == 2'd0 || error_size < best_error) begin
                    best_band <= band;
                    best_error <= error_size;
                    if (steps == 2'd0)
                      walk_up <= too_fast;
                    if (error == 0 || (steps != 2'd0 && too_fast != walk_up)
                        || steps == 2'(WALK_STEPS)) begin
                      state <= TAP_LOW;
                      mon_window <= WINDOW_TAP;
                      preset_tap <= TAP_LOW_CODE;
                      timer <= 8'(TAP_SETTLE);
                    end else if ((too_fast && at_slow_end) || (!too_fast && at_fast_end)) begin
                      // the target lies beyond the bank unless it is within a count
                      if (error_size >= 13'd2) begin
                        state <= FAIL;
                        cal_fail <= 1'b1;
                      end else begin
                        state <= TAP_LOW;
                        mon_window <= WINDOW_TAP;
                        preset_tap <= TAP_LOW_CODE;
                        timer <= 8'(TAP_SETTLE);
                      end
                    end else begin
                      band <= next_band;
                      steps <= steps + 2'd1;
                      timer <= 8'(BAND_SETTLE);
                      replay <= next_known;
                    end
                  end else begin
                    band <= best_band;
                    state <= TAP_LOW;
                    mon_window <= WINDOW_TAP;
                    preset_tap <= TAP_LOW_CODE;
                    timer <= 8'(TAP_SETTLE + BAND_SETTLE);
                  end

                TAP_LOW: begin
                  count_low <= count;
                  state <= TAP_HIGH;
                  preset_tap <= TAP_HIGH_CODE;
                  timer <= 8'd0;
                end

                default: begin
                  count_high <= count;
                  preset_tap <= TAP_CENTRE_CODE;
                  if (!({1'b0, count_low} < tap_target && tap_target < {1'b0, count})) begin
                    state <= FAIL;
                    cal_fail <= 1'b1;
                  end else begin
                    state <= HOLD;
                    timer <= 8'(HOLD_CYCLES);
                    dividing <= 1'b1;
                    division_step <= 3'd0;
                    units <= 6'd0;
                  end
                end
              endcase
            end

          HOLD: begin
            // units = round(GAIN_CONSTANT * N / span) by restoring division
            if (dividing) begin
              case (division_step)
                3'd0: begin
                  remainder <= 26'(GAIN_SCALED) * divide + {7'd0, tap_span, 7'd0};
                  denominator <= {1'b0, tap_span, 13'd0};
                  division_step <= 3'd1;
                end
                3'd7: begin
                  dividing <= 1'b0;
                  if (units < 6'd6 || units > 6'd37) begin
                    state <= FAIL;
                    cal_fail <= 1'b1;
                  end else
                    code <= 7'(units) - 7'sd6;
                end
                default: begin
                  if (remainder >= denominator) begin
                    remainder <= remainder - denominator;
                    units <= {units[4:0], 1'b1};
                  end else
                    units <= {units[4:0], 1'b0};
                  denominator <= denominator >> 1;
                  division_step <= division_step + 3'd1;
                end
              endcase
            end else if (timer == 8'd0) begin
              state <= TRACK;
              preset <= 1'b0;
            end
          end

          TRACK:
            if (step_up && !at_slow_end)
              band <= band + 6'd1;
            else if (step_down && !at_fast_end)
              band <= band - 6'd1;

          default: ;
        endcase
      end
    end

endmodule
