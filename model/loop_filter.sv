`timescale 1ns / 1fs

module loop_filter (
  input  real current,
  input  real preset_conductance,
  input  real preset_voltage,
  output real vp,
  output real vctrl
);

  real r1;
  real c1;
  real c2;
  real r3;
  real c3;
  real vdd;
  real time_step;

  real vc1;
  real node_p;
  real node_c;
  real applied_current;
  real applied_conductance;
  real applied_voltage;
  real last_update;
  real step_matrix [0:2][0:2];
  real step_current [0:2];
  real step_tap [0:2];
  real cached_conductance;

  initial begin
    if (!$value$plusargs("r1=%e", r1)) r1 = 11.99e3;
    if (!$value$plusargs("c1=%e", c1)) c1 = 39e-12;
    if (!$value$plusargs("c2=%e", c2)) c2 = 0.324e-12;
    if (!$value$plusargs("r3=%e", r3)) r3 = 2.2e3;
    if (!$value$plusargs("c3=%e", c3)) c3 = 0.796e-12;
    if (!$value$plusargs("vdd=%e", vdd)) vdd = 1.2;
    if (!$value$plusargs("time_step=%e", time_step)) time_step = 0.25e-9;
    vc1 = 0.5 * vdd;
    node_p = 0.5 * vdd;
    node_c = 0.5 * vdd;
    applied_current = 0.0;
    applied_conductance = 0.0;
    applied_voltage = 0.5 * vdd;
    last_update = 0.0;
    vp = node_p;
    vctrl = node_c;
    cache_step();

    // fixed step for the oscillator's view of vctrl, the filter itself is exact between updates
    forever #(time_step * 1e9) update();
  end

  // node equations: C1 dvc1/dt = i1, C2 dvp/dt = i + g (vtap - vp) - i1 - i3, C3 dvctrl/dt = i3
  task automatic derivative(input real x1, input real xp, input real xc, input bit sources,
                            output real d1, output real dp, output real dc);
    real i1;
    real i3;
    real i_in;
    i1 = (xp - x1) / r1;
    i3 = (xp - xc) / r3;
    i_in = -applied_conductance * xp;
    if (sources)
      i_in = i_in + applied_current + applied_conductance * applied_voltage;
    d1 = i1 / c1;
    dp = (i_in - i1 - i3) / c2;
    dc = i3 / c3;
  endtask

  // exact solution of the linear network over h seconds with its inputs held, as the series
  // x(h) = x + sum h^k/k! A^(k-1) (A x + b), cut into pieces short enough for 12 terms
  task automatic advance(input real h);
    real rate;
    real piece;
    real t1, tp, tc;
    real d1, dp, dc;
    integer pieces;
    rate = 2.0 * (1.0 / r1 + 1.0 / r3 + applied_conductance) / c2 + 2.0 / (r1 * c1) + 2.0 / (r3 * c3);
    pieces = $rtoi(h * rate / 0.5) + 1;
    piece = h / pieces;
    repeat (pieces) begin
      derivative(vc1, node_p, node_c, 1'b1, d1, dp, dc);
      t1 = piece * d1;
      tp = piece * dp;
      tc = piece * dc;
      vc1 = vc1 + t1;
      node_p = node_p + tp;
      node_c = node_c + tc;
      for (int k = 2; k <= 12; k++) begin
        derivative(t1, tp, tc, 1'b0, d1, dp, dc);
        t1 = piece / k * d1;
        tp = piece / k * dp;
        tc = piece / k * dc;
        vc1 = vc1 + t1;
        node_p = node_p + tp;
        node_c = node_c + tc;
      end
    end
  endtask

  // the fixed step as a matrix and two input columns, found by stepping unit states
  task automatic cache_step;
    real saved [0:5];
    real h;
    h = time_step;
    saved = '{vc1, node_p, node_c, applied_current, applied_conductance, applied_voltage};
    applied_current = 0.0;
    applied_voltage = 0.0;
    for (int j = 0; j < 3; j++) begin
      vc1 = (j == 0) ? 1.0 : 0.0;
      node_p = (j == 1) ? 1.0 : 0.0;
      node_c = (j == 2) ? 1.0 : 0.0;
      advance(h);
      step_matrix[0][j] = vc1;
      step_matrix[1][j] = node_p;
      step_matrix[2][j] = node_c;
    end
    vc1 = 0.0;
    node_p = 0.0;
    node_c = 0.0;
    applied_current = 1.0;
    advance(h);
    step_current = '{vc1, node_p, node_c};
    vc1 = 0.0;
    node_p = 0.0;
    node_c = 0.0;
    applied_current = 0.0;
    applied_voltage = 1.0;
    advance(h);
    step_tap = '{vc1, node_p, node_c};
    vc1 = saved[0];
    node_p = saved[1];
    node_c = saved[2];
    applied_current = saved[3];
    applied_conductance = saved[4];
    applied_voltage = saved[5];
    cached_conductance = applied_conductance;
  endtask

  task automatic step_exact;
    real x [0:2];
    x = '{vc1, node_p, node_c};
    vc1 = step_matrix[0][0] * x[0] + step_matrix[0][1] * x[1] + step_matrix[0][2] * x[2]
        + step_current[0] * applied_current + step_tap[0] * applied_voltage;
    node_p = step_matrix[1][0] * x[0] + step_matrix[1][1] * x[1] + step_matrix[1][2] * x[2]
           + step_current[1] * applied_current + step_tap[1] * applied_voltage;
    node_c = step_matrix[2][0] * x[0] + step_matrix[2][1] * x[1] + step_matrix[2][2] * x[2]
           + step_current[2] * applied_current + step_tap[2] * applied_voltage;
  endtask

  task automatic update;
    real h;
    h = ($realtime - last_update) * 1e-9;
    last_update = $realtime;
    if (h <= 0.0)
      return;
    if (applied_current == 0.0 && applied_conductance == 0.0
        && node_p == vc1 && node_p == node_c)
      return;
    if (applied_conductance != cached_conductance)
      cache_step();
    if (h > 0.999999 * time_step && h < 1.000001 * time_step)
      step_exact();
    else
      advance(h);

    // a settled network is snapped to one voltage so that the ticks stop moving it
    if (applied_current == 0.0 && applied_conductance == 0.0
        && ((node_p - vc1) < 1e-12 && (vc1 - node_p) < 1e-12)
        && ((node_p - node_c) < 1e-12 && (node_c - node_p) < 1e-12)) begin
      node_p = vc1;
      node_c = vc1;
    end
    vp = node_p;
    vctrl = node_c;
  endtask

  always @(current or preset_conductance or preset_voltage) begin
    update();
    applied_current = current;
    applied_conductance = preset_conductance;
    applied_voltage = preset_voltage;
  end

endmodule
