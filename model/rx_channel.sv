`timescale 1ns / 1fs

module rx_channel #(
  parameter real dt_s = 250e-12,
  parameter real vcm_v = 0.0,
  parameter real c0_f = 0.0,
  parameter real cwire_f = 0.0,
  parameter real r0_ohm = 0.0,
  parameter real l0_h = 0.0,
  parameter real c1_f = 0.0,
  parameter real a0_a = 0.0,
  parameter real gbp_a_hz = 0.0,
  parameter real p2_a_hz = 0.0,
  parameter real z_a_hz = 0.0,
  parameter real rf_a_ohm = 0.0,
  parameter real cr_a_f = 0.0,
  parameter real cin_a_f = 0.0,
  parameter real a0_b = 0.0,
  parameter real gbp_b_hz = 0.0,
  parameter real p2_b_hz = 0.0,
  parameter real z_b_hz = 0.0,
  parameter real rf_b_ohm = 0.0,
  parameter real cr_b_f = 0.0,
  parameter real cin_b_f = 0.0,
  parameter real out_min_v = 0.0,
  parameter real out_max_v = 0.0,
  parameter real k2_per_v = 0.0,
  parameter real k3_per_v2 = 0.0,
  parameter real tau_range_s = 0.0,
  parameter real w_limit_v = 0.0,
  parameter integer noise = 0,
  parameter real en_v_rthz = 0.0,
  parameter real in_a_rthz = 0.0,
  parameter real motional_v_rthz = 0.0,
  parameter integer seed = 1
) (
  input real i_in,
  input real v_drive,
  input logic range_b,
  output real outp,
  output real outn
);

  localparam real pi = 3.14159265358979;
  localparam real c_element = c0_f + cwire_f;
  localparam real noise_scale = 1.0 / $sqrt(2.0 * dt_s);

  // anti-windup: the linear states stop at twice the output range, or short of the stage's fold
  localparam real w_limit = w_limit_v;

  // circuit state
  real v = 0.0;
  real i_motional = 0.0;
  real v_c1 = 0.0;
  real v_first = 0.0;
  real w = 0.0;

  // range network and amplifier, moving after a range change; the amplifier is
  // a0 (1 + s/z) / ((1 + s/p1) (1 + s/p2)), whose output is w + lead * (v_first - w)
  localparam real range_decay = $exp(-dt_s / tau_range_s);
  real g_f, cr, cin, a0, gbp_hz, p2_hz, z_hz, p1, p2, lead, c_node;
  real g_f_from, cr_from, cin_from, a0_from, gbp_from, p2_from, z_from;
  real g_f_target, cr_target, cin_target, a0_target, gbp_target, p2_target, z_target;
  real share = 0.0;
  logic range_now;
  logic moving = 1'b0;
  logic started = 1'b0;

  // noise held over one step
  integer seed_state = seed;
  real en = 0.0;
  real i_noise = 0.0;
  real e_motional = 0.0;

  initial begin
    if (!(dt_s > 0 && vcm_v > 0 && c0_f > 0 && cwire_f > 0 && r0_ohm > 0 && l0_h > 0 && c1_f > 0 &&
          a0_a > 0 && gbp_a_hz > 0 && p2_a_hz > 0 && z_a_hz > 0 && rf_a_ohm > 0 && cr_a_f > 0 && cin_a_f > 0 &&
          a0_b > 0 && gbp_b_hz > 0 && p2_b_hz > 0 && z_b_hz > 0 && rf_b_ohm > 0 && cr_b_f > 0 && cin_b_f > 0 &&
          tau_range_s > 0 && w_limit_v > 0 && out_min_v < vcm_v && vcm_v < out_max_v))
      $fatal(1, "rx_channel: a parameter is missing or out of range");
    outp = vcm_v;
    outn = vcm_v;
  end

  function automatic real normal();
    real u1, u2;
    u1 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
    u2 = ($unsigned($random(seed_state)) + 0.5) / 4294967296.0;
    normal = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * pi * u2);
  endfunction

  // output stage, vcm + u + k2*u^2 + k3*u^3 on each side with u = +-w/2, limited
  real side_p, side_n, gain_p, gain_n;

  task output_stage(input real w);
    real u;
    u = 0.5 * w;
    side_p = vcm_v + u * (1.0 + u * (k2_per_v + u * k3_per_v2));
    side_n = vcm_v - u * (1.0 - u * (k2_per_v - u * k3_per_v2));
    gain_p = 0.5 + u * (k2_per_v + 1.5 * u * k3_per_v2);
    gain_n = 0.5 - u * (k2_per_v - 1.5 * u * k3_per_v2);
    if (side_p > out_max_v || side_p < out_min_v) begin
      side_p = side_p > out_max_v ? out_max_v : out_min_v;
      gain_p = 0.0;
    end
    if (side_n > out_max_v || side_n < out_min_v) begin
      side_n = side_n > out_max_v ? out_max_v : out_min_v;
      gain_n = 0.0;
    end
  endtask

  task slope(input real v, input real i_motional, input real v_c1, input real v_first, input real w,
             output real dv, output real di_motional, output real dv_c1, output real dv_first,
             output real dw);
    dv_first = p1 * (a0 * (v + en) - v_first);
    dw = p2 * (v_first - w);
    output_stage(w + lead * (v_first - w));

    // summing node, rf || cr from y = outn - outp, so cr takes its share of dy/dt
    dv = (i_in + i_noise + g_f * (side_n - side_p - v) - cr * (gain_p + gain_n) * (dw + lead * (dv_first - dw))
          - i_motional) / c_node;

    // motional branch, v to v_drive
    di_motional = (v - r0_ohm * i_motional - v_c1 - e_motional - v_drive) / l0_h;
    dv_c1 = i_motional / c1_f;
  endtask

  real d1_v, d1_i, d1_c, d1_f, d1_w;
  real d2_v, d2_i, d2_c, d2_f, d2_w;
  real d3_v, d3_i, d3_c, d3_f, d3_w;
  real d4_v, d4_i, d4_c, d4_f, d4_w;
  real h;

  always #(dt_s * 1e9) begin
    // a range change starts each parameter from where it stands
    if (!started || range_b !== range_now) begin
      g_f_target = 1.0 / (range_b ? rf_b_ohm : rf_a_ohm);
      cr_target = range_b ? cr_b_f : cr_a_f;
      cin_target = range_b ? cin_b_f : cin_a_f;
      a0_target = range_b ? a0_b : a0_a;
      gbp_target = range_b ? gbp_b_hz : gbp_a_hz;
      p2_target = range_b ? p2_b_hz : p2_a_hz;
      z_target = range_b ? z_b_hz : z_a_hz;
      if (started) begin
        g_f_from = g_f;
        cr_from = cr;
        cin_from = cin;
        a0_from = a0;
        gbp_from = gbp_hz;
        p2_from = p2_hz;
        z_from = z_hz;
        share = 1.0;
      end else begin
        share = 0.0;
      end
      started = 1'b1;
      range_now = range_b;
      moving = 1'b1;
    end
    if (moving) begin
      share = share > 1e-12 ? share * range_decay : 0.0;
      g_f = g_f_target + (g_f_from - g_f_target) * share;
      cr = cr_target + (cr_from - cr_target) * share;
      cin = cin_target + (cin_from - cin_target) * share;
      a0 = a0_target + (a0_from - a0_target) * share;
      gbp_hz = gbp_target + (gbp_from - gbp_target) * share;
      p2_hz = p2_target + (p2_from - p2_target) * share;
      z_hz = z_target + (z_from - z_target) * share;
      p1 = 2.0 * pi * gbp_hz / a0;
      p2 = 2.0 * pi * p2_hz;
      lead = p2_hz / z_hz;
      c_node = c_element + cin + cr;
      moving = share > 0.0;
    end

    if (noise != 0) begin
      en = en_v_rthz * noise_scale * normal();
      i_noise = in_a_rthz * noise_scale * normal();
      e_motional = motional_v_rthz * noise_scale * normal();
    end

    // fourth-order runge-kutta, inputs held over the step
    h = 0.5 * dt_s;
    slope(v, i_motional, v_c1, v_first, w, d1_v, d1_i, d1_c, d1_f, d1_w);
    slope(v + h * d1_v, i_motional + h * d1_i, v_c1 + h * d1_c, v_first + h * d1_f, w + h * d1_w,
          d2_v, d2_i, d2_c, d2_f, d2_w);
    slope(v + h * d2_v, i_motional + h * d2_i, v_c1 + h * d2_c, v_first + h * d2_f, w + h * d2_w,
          d3_v, d3_i, d3_c, d3_f, d3_w);
    h = dt_s;
    slope(v + h * d3_v, i_motional + h * d3_i, v_c1 + h * d3_c, v_first + h * d3_f, w + h * d3_w,
          d4_v, d4_i, d4_c, d4_f, d4_w);
    h = dt_s / 6.0;
    v = v + h * (d1_v + 2.0 * (d2_v + d3_v) + d4_v);
    i_motional = i_motional + h * (d1_i + 2.0 * (d2_i + d3_i) + d4_i);
    v_c1 = v_c1 + h * (d1_c + 2.0 * (d2_c + d3_c) + d4_c);
    v_first = v_first + h * (d1_f + 2.0 * (d2_f + d3_f) + d4_f);
    w = w + h * (d1_w + 2.0 * (d2_w + d3_w) + d4_w);
    v_first = v_first > w_limit ? w_limit : (v_first < -w_limit ? -w_limit : v_first);
    w = w > w_limit ? w_limit : (w < -w_limit ? -w_limit : w);

    output_stage(w + lead * (v_first - w));
    outp = side_p;
    outn = side_n;
  end

endmodule
