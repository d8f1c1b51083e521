`timescale 1ns / 1ps

module frequency_monitor #(
  parameter WATCHDOG_LIMIT = 63,
  parameter RECOVERY_EDGES = 15
) (
  input  logic        ref_clk,
  input  logic        mon_clk,
  input  logic [3:1]  mon_state,
  input  logic        rst_n,
  input  logic [1:0]  window_select,
  input  logic        start,
  input  logic        abort,
  input  logic [4:0]  divide,
  output logic [11:0] count,
  output logic        count_valid,
  output logic        count_flag,
  output logic        busy,
  output logic        ref_lost
);

  localparam IDLE = 2'd0;
  localparam GATE = 2'd1;
  localparam WAIT = 2'd2;

  // window code 3 counts oscillator cycles over 64 reference cycles
  localparam CYCLES = 2'd3;

  logic rst_ref_n;
  logic rst_mon_n;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_n_sync(rst_ref_n));
  reset_sync mon_reset (.clk(mon_clk), .rst_n(rst_n), .rst_n_sync(rst_mon_n));

  // ref domain: window gate and count capture
  logic [1:0]  state;
  logic [1:0]  active_select;
  logic [7:0]  gate_timer;
  logic        gate_ref;
  logic [1:0]  heartbeat;
  logic        done_ref;
  logic        done_ref_last;
  logic [11:0] count_mon;
  logic [12:0] expected;
  logic [12:0] error;
  logic        off_target;
  logic        gate_mon;
  logic        gate_mon_last;
  logic        done_toggle;
  logic        heartbeat_mon;
  logic        heartbeat_mon_last;
  logic [5:0]  silence;
  logic [3:0]  recovery;
  logic        cycle_mode;
  logic        window_start;
  logic        window_end;
  logic [9:0]  rise_edges;
  logic [9:0]  fall_edges;
  logic [3:0]  state_sample;
  logic [9:0]  rise_sample;
  logic [9:0]  fall_sample;
  logic        start_sample;
  logic        end_sample;
  logic [3:0]  state_held;
  logic [9:0]  rise_held;
  logic [9:0]  fall_held;
  logic        start_held;
  logic        end_held;
  logic [3:0]  johnson;
  logic [2:0]  ones;
  logic [2:0]  position;
  logic [12:0] stamp;
  logic [12:0] stamp_start;
  logic [11:0] cycles;
  logic        cycles_ready;

  sync2 done_sync (.clk(ref_clk), .rst_n(rst_ref_n), .d(done_toggle), .q(done_ref));

  assign expected = {6'd0, divide, 2'd0} << active_select;
  assign error = ({1'b0, count_mon} >= expected) ? {1'b0, count_mon} - expected
                                                 : expected - {1'b0, count_mon};
  assign off_target = (active_select == 2'd1) && (error >= 13'd2);

  assign window_start = (state == IDLE) && start && !abort;
  assign window_end = (state == GATE) && !abort && (gate_timer == 8'd0);

  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state <= IDLE;
      cycle_mode <= 1'b0;
      active_select <= 2'd1;
      gate_timer <= 8'd0;
      gate_ref <= 1'b0;
      done_ref_last <= 1'b0;
      count <= 12'd0;
      count_valid <= 1'b0;
      count_flag <= 1'b0;
    end else begin
      done_ref_last <= done_ref;
      count_valid <= 1'b0;

      case (state)
        IDLE:
          if (start && !abort) begin
            state <= GATE;
            cycle_mode <= (window_select == CYCLES);
            active_select <= (window_select == CYCLES) ? 2'd1 : window_select;
            gate_timer <= (8'd32 << ((window_select == CYCLES) ? 2'd1 : window_select)) - 8'd1;
            gate_ref <= 1'b1;
          end
        GATE:
          if (abort) begin
            state <= IDLE;
            gate_ref <= 1'b0;
          end else if (gate_timer == 8'd0) begin
            state <= WAIT;
            gate_ref <= 1'b0;
          end else
            gate_timer <= gate_timer - 8'd1;
        WAIT:
          if (abort)
            state <= IDLE;
          else if (done_ref != done_ref_last && cycles_ready) begin
            state <= IDLE;
            count <= cycle_mode ? cycles : count_mon;
            count_valid <= 1'b1;
            count_flag <= !cycle_mode && off_target;
          end
        default:
          state <= IDLE;
      endcase
    end

  assign busy = (state != IDLE);

  // reference heartbeat for the watchdog
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n)
      heartbeat <= 2'd0;
    else
      heartbeat <= heartbeat + 2'd1;

  // mon domain: edge counter
  sync2 gate_sync (.clk(mon_clk), .rst_n(rst_mon_n), .d(gate_ref), .q(gate_mon));

  always_ff @(posedge mon_clk or negedge rst_mon_n)
    if (!rst_mon_n) begin
      gate_mon_last <= 1'b0;
      count_mon <= 12'd0;
      done_toggle <= 1'b0;
    end else begin
      gate_mon_last <= gate_mon;
      if (gate_mon) begin
        if (!gate_mon_last)
          count_mon <= 12'd1;
        else if (count_mon != 12'hfff)
          count_mon <= count_mon + 12'd1;
      end
      if (gate_mon_last && !gate_mon)
        done_toggle <= ~done_toggle;
    end

  // mon domain: free-running edge counts for the cycle count
  always_ff @(posedge mon_clk or negedge rst_mon_n)
    if (!rst_mon_n)
      rise_edges <= 10'd0;
    else
      rise_edges <= rise_edges + 10'd1;

  always_ff @(negedge mon_clk or negedge rst_mon_n)
    if (!rst_mon_n)
      fall_edges <= 10'd0;
    else
      fall_edges <= rise_edges;

  // ref domain: cycle count from the prescaler's state and the edge count
  // the state is a Johnson code, so a sample taken as one bit moves is the old or the new step,
  // and the second flop resolves it. Each edge count is sampled on the same edge but used only in
  // the half of the mon cycle where it has held still for two oscillator cycles, so its first flop
  // never resolves a moving value that is kept.
  always_ff @(posedge ref_clk or negedge rst_ref_n)
    if (!rst_ref_n) begin
      state_sample <= 4'd0;
      rise_sample <= 10'd0;
      fall_sample <= 10'd0;
      start_sample <= 1'b0;
      end_sample <= 1'b0;
      state_held <= 4'd0;
      rise_held <= 10'd0;
      fall_held <= 10'd0;
      start_held <= 1'b0;
      end_held <= 1'b0;
      stamp_start <= 13'd0;
      cycles <= 12'd0;
      cycles_ready <= 1'b0;
    end else begin
      state_sample <= {mon_state, mon_clk};
      rise_sample <= rise_edges;
      fall_sample <= fall_edges;
      start_sample <= window_start;
      end_sample <= window_end;
      state_held <= state_sample;
      rise_held <= rise_sample;
      fall_held <= fall_sample;
      start_held <= start_sample;
      end_held <= end_sample;
      if (window_start)
        cycles_ready <= 1'b0;
      if (start_held)
        stamp_start <= stamp;
      if (end_held) begin
        cycles <= 12'(stamp - stamp_start);
        cycles_ready <= 1'b1;
      end
    end

  // steps since mon_clk rose: state bits 1 and 3 come out of the prescaler inverted
  assign johnson = state_held ^ 4'b1010;
  assign ones = 3'(johnson[0]) + 3'(johnson[1]) + 3'(johnson[2]) + 3'(johnson[3]);
  assign position = johnson[0] ? ones - 3'd1 : 3'd7 - ones;
  assign stamp = (position >= 3'd2 && position <= 3'd5) ? {rise_held, 3'd0} + 13'(position)
               : {fall_held, 3'd0} + ((position >= 3'd4) ? 13'(position) : 13'(position) + 13'd8);

  // mon domain: reference watchdog
  sync2 heartbeat_sync (.clk(mon_clk), .rst_n(rst_mon_n), .d(heartbeat[1]), .q(heartbeat_mon));

  always_ff @(posedge mon_clk or negedge rst_mon_n)
    if (!rst_mon_n) begin
      heartbeat_mon_last <= 1'b0;
      silence <= 6'd0;
      recovery <= 4'd0;
      ref_lost <= 1'b0;
    end else begin
      heartbeat_mon_last <= heartbeat_mon;
      if (heartbeat_mon != heartbeat_mon_last) begin
        silence <= 6'd0;
        if (ref_lost) begin
          if (recovery == RECOVERY_EDGES[3:0])
            ref_lost <= 1'b0;
          else
            recovery <= recovery + 4'd1;
        end
      end else if (silence == WATCHDOG_LIMIT[5:0]) begin
        ref_lost <= 1'b1;
        recovery <= 4'd0;
      end else
        silence <= silence + 6'd1;
    end

endmodule
