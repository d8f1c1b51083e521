`timescale 1ns / 1ps

module registers (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              psel,
  input  logic              penable,
  input  logic              pwrite,
  input  logic [4:0]        paddr,
  input  logic [15:0]       pwdata,
  output logic [15:0]       prdata,
  output logic              pready,
  output logic              pslverr,
  output logic              enable,
  output logic              restart,
  output logic [4:0]        divide,
  output logic signed [5:0] trim,
  input  logic              locked,
  input  logic              loss,
  input  logic              cal_fail,
  input  logic              ref_lost,
  input  logic              end_fast,
  input  logic              end_slow,
  input  logic              preset,
  input  logic [3:0]        sequencer_state,
  input  logic [5:0]        band,
  input  logic [4:0]        gain,
  input  logic [11:0]       count,
  input  logic              count_valid,
  input  logic              count_flag,
  input  logic              mon_busy,
  input  logic [1:0]        mon_window,
  output logic              count_late,
  output logic              alarm
);

  localparam CONTROL = 5'h00;
  localparam DIVIDE  = 5'h04;
  localparam STATUS  = 5'h08;
  localparam BAND    = 5'h0c;
  localparam GAIN    = 5'h10;
  localparam COUNT   = 5'h14;

  logic        loss_sticky;
  logic        ref_lost_sticky;
  logic [11:0] last_count;
  logic        last_flag;
  logic        mapped;
  logic        divide_legal;
  logic        access;
  logic        write_ok;
  logic        mon_busy_last;
  logic [1:0]  window_last;
  logic [1:0]  watched_window;
  logic [8:0]  watchdog;
  logic [8:0]  watchdog_limit;

  assign mapped = (paddr == CONTROL) || (paddr == DIVIDE) || (paddr == STATUS)
               || (paddr == BAND) || (paddr == GAIN) || (paddr == COUNT);
  assign divide_legal = (pwdata[4:0] >= 5'd16) && (pwdata[4:0] <= 5'd20);
  assign access = psel && penable;
  assign pready = 1'b1;
  assign pslverr = access && (!mapped || (pwrite && paddr == DIVIDE && !divide_legal));
  assign write_ok = access && pwrite && !pslverr;

  // read mux
  always_comb
    case (paddr)
      CONTROL: prdata = {15'd0, enable};
      DIVIDE:  prdata = {11'd0, divide};
      STATUS:  prdata = {4'd0, sequencer_state, preset, alarm, end_slow, end_fast,
                         ref_lost_sticky, cal_fail, loss_sticky, locked};
      BAND:    prdata = {10'd0, band};
      GAIN:    prdata = {2'd0, trim, 3'd0, gain};
      COUNT:   prdata = {last_flag, 3'd0, last_count};
      default: prdata = 16'd0;
    endcase

  // writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      enable <= 1'b0;
      restart <= 1'b0;
      divide <= 5'd20;
      trim <= 6'sd0;
      loss_sticky <= 1'b0;
      ref_lost_sticky <= 1'b0;
      last_count <= 12'd0;
      last_flag <= 1'b0;
    end else begin
      restart <= 1'b0;

      if (write_ok)
        case (paddr)
          CONTROL: begin
            enable <= pwdata[0];
            restart <= pwdata[1] && pwdata[0];
          end
          DIVIDE: begin
            divide <= pwdata[4:0];
            restart <= 1'b1;
          end
          GAIN:
            trim <= pwdata[13:8];
          default: ;
        endcase

      // sticky flags, write one to clear, a new event wins
      if (write_ok && paddr == STATUS && pwdata[1])
        loss_sticky <= 1'b0;
      if (loss)
        loss_sticky <= 1'b1;
      if (write_ok && paddr == STATUS && pwdata[3])
        ref_lost_sticky <= 1'b0;
      if (ref_lost)
        ref_lost_sticky <= 1'b1;

      if (count_valid) begin
        last_count <= count;
        last_flag <= count_flag;
      end
    end

  // count watchdog, two windows of the size in flight
  assign watchdog_limit = 9'd64 << watched_window;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      mon_busy_last <= 1'b0;
      window_last <= 2'd1;
      watched_window <= 2'd1;
      watchdog <= 9'd0;
      count_late <= 1'b0;
      alarm <= 1'b0;
    end else begin
      mon_busy_last <= mon_busy;
      window_last <= mon_window;
      count_late <= 1'b0;

      if (mon_busy && !mon_busy_last)
        watched_window <= (window_last == 2'd3) ? 2'd1 : window_last;

      if (!mon_busy)
        watchdog <= 9'd0;
      else if (watchdog == watchdog_limit) begin
        watchdog <= 9'd0;
        count_late <= 1'b1;
        alarm <= 1'b1;
      end else
        watchdog <= watchdog + 9'd1;

      if (count_valid)
        alarm <= 1'b0;
    end

endmodule
