`timescale 1ns / 1ps

module fritfold_model #(
    parameter real DT = 0.5
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        x,
    output logic [5:0] code,
    output logic       valid,
    output logic       cal_done,
    output logic [1:0] ref_sel,
    output logic [3:0] trim1,
    output logic [3:0] trim2,
    output logic [3:0] trim3,
    output logic [3:1] range_flag
);

  localparam int NKNOT = 15;

  // stage k: d(k+1) = max(left_k(t), right_k(t)) + rounding_k(prefold_gain_k t), t = d(k) - fold_k
  real fold [1:5];
  real prefold_gain [1:5];
  real tau [1:5];
  real arm_coef [1:5][0:1][0:3];
  real t_min [1:5];
  real t_max [1:5];
  real rounding [1:5][0:NKNOT-1];

  // comparator k decides [v + kick_k > offset_k] at clk + tap_k, v = inp - inn after its preamplifier's pole
  real offset [1:6];
  real kick [1:6];
  real tap [1:6];
  real tau_preamp [1:6];
  real det_offset;
  real det_tap;

  // trim k moves stage 1's fold (k = 1) or adds to stage k's input (k = 2, 3)
  real trim_low [1:3];
  real trim_high [1:3];
  real trim_half [1:3];

  logic [6:1] g;
  logic       det;
  logic [3:1] half;
  logic [3:1] cal_sel;

  real d [1:6];
  real y [1:5];
  real target [1:5];
  real preamp_out [1:6];
  real preamp_before [1:6];
  real x_strobe;
  real x_before;
  real t_rise;
  logic [6:1] pending;
  logic pending_det;

  fritfold_logic engine (
      .clk, .rst_n, .g, .det, .code, .valid, .trim1, .trim2, .trim3, .half, .cal_sel, .ref_sel,
      .cal_done, .range_flag
  );

  task automatic load(input string path);
    integer fd, n, k, i;
    string name;
    real value;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "no parameter file %s", path);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %d %d %f\n", name, k, i, value);
      if (n != 4) $fatal(1, "garbled line in %s", path);
      if (name == "fold") fold[k] = value;
      else if (name == "prefold_gain") prefold_gain[k] = value;
      else if (name == "tau_ns") tau[k] = value;
      else if (name == "left") arm_coef[k][0][i] = value;
      else if (name == "right") arm_coef[k][1][i] = value;
      else if (name == "t_min") t_min[k] = value;
      else if (name == "t_max") t_max[k] = value;
      else if (name == "rounding") rounding[k][i] = value;
      else if (name == "offset") offset[k] = value;
      else if (name == "kick") kick[k] = value;
      else if (name == "tap_ns") tap[k] = value;
      else if (name == "tau_preamp_ns") tau_preamp[k] = value;
      else if (name == "det_offset") det_offset = value;
      else if (name == "det_tap_ns") det_tap = value;
      else if (name == "trim_low") trim_low[k] = value;
      else if (name == "trim_high") trim_high[k] = value;
      else if (name == "trim_half") trim_half[k] = value;
      else $fatal(1, "unknown parameter %s in %s", name, path);
    end
    $fclose(fd);
  endtask

  real knot_mv [0:NKNOT-1];
  real decay [1:5];
  real hold_gain [1:5];
  real preamp_step [1:6];
  real shift [1:3];
  real end_value [1:5][0:1];
  real end_slope [1:5][0:1];

  function real trim_shift(input int k, input logic [3:0] code_k, input logic half_k);
    real steps;
    steps = real'(code_k) - 8.0;
    return steps * (steps < 0 ? trim_low[k] : trim_high[k]) + (half_k ? trim_half[k] : 0.0);
  endfunction

  function real prefold(input int k);
    return prefold_gain[k] * (d[k] - fold[k] - (k == 1 ? shift[1] : 0.0));
  endfunction

  function real at_strobe(input real v0, input real v1, input real ts);
    return v0 + (v1 - v0) * (ts - ($realtime - DT)) / DT;
  endfunction

  task start;
    int k;
    for (k = 0; k < NKNOT; k++)
      knot_mv[k] = (k < 7 ? -1.0 : 1.0) * (k == 7 ? 0.0 : (k < 7 ? 7 - k : k - 7) <= 4 ? 4.0 * (k < 7 ? 7 - k : k - 7) : 24.0 + 12.0 * ((k < 7 ? 7 - k : k - 7) - 5));
    for (k = 1; k <= 5; k++) begin
      end_value[k][0] = arm_coef[k][0][0] + t_min[k] * (arm_coef[k][0][1] + t_min[k] * (arm_coef[k][0][2] + t_min[k] * arm_coef[k][0][3]));
      end_slope[k][0] = arm_coef[k][0][1] + t_min[k] * (2.0 * arm_coef[k][0][2] + 3.0 * t_min[k] * arm_coef[k][0][3]);
      end_value[k][1] = arm_coef[k][1][0] + t_max[k] * (arm_coef[k][1][1] + t_max[k] * (arm_coef[k][1][2] + t_max[k] * arm_coef[k][1][3]));
      end_slope[k][1] = arm_coef[k][1][1] + t_max[k] * (2.0 * arm_coef[k][1][2] + 3.0 * t_max[k] * arm_coef[k][1][3]);
      decay[k] = $exp(-DT / tau[k]);
      hold_gain[k] = tau[k] / DT * (1.0 - decay[k]);
    end
    for (k = 1; k <= 6; k++) preamp_step[k] = 1.0 - $exp(-DT / tau_preamp[k]);
  endtask

  // stage k: arms are cubics in t inside the swept range and straight beyond it (a cubic's own
  // continuation past its fold side), plus the rounding table; the stages settle from the
  // operating point, then follow their first-order lags. Written without function calls: Icarus
  // spends most of a step on calls.
  task step_chain(input logic first);
    int k, i;
    real t, l, r, p, next;
    shift[1] = trim_shift(1, trim1, half[1]);
    shift[2] = trim_shift(2, trim2, half[2]);
    shift[3] = trim_shift(3, trim3, half[3]);
    d[1] = x;
    for (k = 1; k <= 5; k++) begin
      t = d[k] - fold[k] - (k == 1 ? shift[1] : 0.0);
      if (t < t_min[k]) l = end_value[k][0] + end_slope[k][0] * (t - t_min[k]);
      else if (t > 0.0) l = arm_coef[k][0][0] + arm_coef[k][0][1] * t;
      else l = arm_coef[k][0][0] + t * (arm_coef[k][0][1] + t * (arm_coef[k][0][2] + t * arm_coef[k][0][3]));
      if (t > t_max[k]) r = end_value[k][1] + end_slope[k][1] * (t - t_max[k]);
      else if (t < 0.0) r = arm_coef[k][1][0] + arm_coef[k][1][1] * t;
      else r = arm_coef[k][1][0] + t * (arm_coef[k][1][1] + t * (arm_coef[k][1][2] + t * arm_coef[k][1][3]));
      next = l > r ? l : r;
      p = 1e3 * prefold_gain[k] * t;
      if (p > knot_mv[0] && p < knot_mv[NKNOT-1]) begin
        i = 0;
        while (p >= knot_mv[i+1]) i++;
        next += rounding[k][i] + (rounding[k][i+1] - rounding[k][i]) * (p - knot_mv[i]) / (knot_mv[i+1] - knot_mv[i]);
      end
      // the target moves linearly from target[k] to next over the step
      y[k] = first ? next : next + (y[k] - target[k]) * decay[k] - (next - target[k]) * hold_gain[k];
      target[k] = next;
      d[k+1] = y[k] + (k <= 2 ? shift[k+1] : 0.0);
    end
    for (k = 1; k <= 6; k++) begin
      preamp_before[k] = preamp_out[k];
      next = k == 1 ? d[1] : -d[k];
      preamp_out[k] = first ? next : preamp_out[k] + (next - preamp_out[k]) * preamp_step[k];
    end
  endtask

  task strobe;
    int k;
    real ts;
    for (k = 1; k <= 6; k++) begin
      ts = t_rise + tap[k];
      if (pending[k] && $realtime >= ts) begin
        g[k] = at_strobe(preamp_before[k], preamp_out[k], ts) + kick[k] > offset[k];
        pending[k] = 1'b0;
        if (k == 1) x_strobe = at_strobe(x_before, x, ts);
      end
    end
    if (pending_det && $realtime >= t_rise + det_tap) begin
      for (k = 1; k <= 3; k++) if (cal_sel[k]) det = prefold(k) > det_offset;
      pending_det = 1'b0;
    end
    x_before = x;
  endtask

  initial begin
    g = '0;
    det = 1'b0;
    pending = '0;
    pending_det = 1'b0;
    t_rise = 0.0;
    x_strobe = 0.0;
  end

  always @(posedge clk) begin
    t_rise = $realtime;
    pending = '1;
    pending_det = 1'b1;
  end

  initial begin
    #(DT);
    start();
    step_chain(1'b1);
    x_before = x;
    forever begin
      #(DT);
      step_chain(1'b0);
      strobe();
    end
  end

endmodule
