`timescale 1ns / 1ps

module tb_cal;
  parameter logic [6:1] POL = 6'b000000;
  localparam real T = 100.0;       // clock period, ns (10 MS/s)
  localparam int NCYC = 120;       // cycles simulated
  localparam real T_REL = 230.0;   // rst_n rises between two falling edges

  logic clk = 1'b0, rst_n;
  logic [6:1] g;
  logic det;
  logic [5:0] code;
  logic valid, cal_done;
  logic [3:0] trim1, trim2, trim3;
  logic [3:1] half, cal_sel, range_flag;
  logic [1:0] ref_sel;

`ifdef GATE_LEVEL
  fritfold_logic dut (.*);                 // the routed netlist: POL is fixed at its default
`else
  fritfold_logic #(.POL(POL)) dut (.*);
`endif

  real off[1:3], step[1:3];
  string mode;
  int errors = 0;

  task automatic fail(input string what);
    errors++;
    $display("FAIL at %0.1f ns: %s", $realtime, what);
  endtask

  // behavioural detector and chain
  function automatic logic det_of(input logic [3:0] t1, t2, t3, input logic [3:1] h, cs);
    real v;
    v = 0.0;
    if (cs[1]) v = off[1] + step[1] * ($itor(t1) - 8.0) - step[1] / 2.0 * h[1];
    if (cs[2]) v = off[2] + step[2] * ($itor(t2) - 8.0) - step[2] / 2.0 * h[2];
    if (cs[3]) v = off[3] + step[3] * ($itor(t3) - 8.0) - step[3] / 2.0 * h[3];
    return v < 0.0;
  endfunction

  function automatic logic [6:1] chain(input real x_mv);
    real u;
    logic [6:1] r;
    u = x_mv / 400.0;
    r[1] = u > 0.0;
    for (int k = 2; k <= 6; k++) begin
      u = 2.0 * (u < 0.0 ? -u : u) - 1.0;
      r[k] = u < 0.0;
    end
    return r ^ POL;
  endfunction

  function automatic int expected_trim(input real o, s);
    int c;
    c = $rtoi($floor(8.0 - o / s + 0.5));
    return c < 0 ? 0 : c > 15 ? 15 : c;
  endfunction

  // clock and comparators
  always begin                  // rises at 100 k ns, falls at 100 k + 50 ns
    clk = 1'b1;
    #(T / 2) clk = 1'b0;
    #(T / 2);
  end

  int rcount = 0;               // rising edges so far
  int ramp_c = -1;              // ramp code presented at the last strobe (-1: none yet)
  int ramp_start = -1;          // rising edge of the first ramp step
  int presented[$];             // ramp codes in the order presented

  // strobe on every rising edge: decide from what the engine drives now
  always @(posedge clk) begin
    logic dn;
    logic [6:1] gn;
    rcount++;
    if (cal_sel != 3'b000) begin
      if ($countones(cal_sel) != 1) fail($sformatf("cal_sel not one-hot: %b", cal_sel));
      if (half !== cal_sel) fail($sformatf("half %b not on the searched stage %b", half, cal_sel));
      if ((cal_sel[1] && ref_sel != 2'd1) || (cal_sel[2] && ref_sel != 2'd2) ||
          (cal_sel[3] && ref_sel != 2'd3))
        fail($sformatf("ref_sel %0d does not match cal_sel %b", ref_sel, cal_sel));
    end
    dn = det_of(trim1, trim2, trim3, half, cal_sel);
    if (cal_done && ramp_c < 63) begin
      if (ramp_start < 0) ramp_start = rcount;
      ramp_c++;
      presented.push_back(ramp_c);
    end
    gn = chain(ramp_c < 0 ? -400.0 + 6.25 : -400.0 + 12.5 * (ramp_c + 0.5));
    if (mode == "window") begin
      det <= 1'bx; g <= 'x;
      #5 det <= dn; g <= gn;
      #(T / 2) det <= 1'bx; g <= 'x;            // falling edge + 5 ns
    end else if (mode == "late") begin
      #(T / 2 - 0.5) det <= dn; g <= gn;        // 0.5 ns before the falling edge
    end else begin
      #1 det <= dn; g <= gn;
    end
  end

  // checks
  int fcount_rel = 0;           // falling edges after rst_n rose
  int cal_done_edge = -1;
  int valid_edge = -1;
  int got[$];                   // codes seen with valid
  logic [30:0] outs;
  assign outs = {range_flag, cal_done, ref_sel, cal_sel, half, trim3, trim2, trim1, valid, code};
  logic reset_seen = 1'b0;

  // outputs change only on the falling edge or the asynchronous reset, and are never unknown
  always @(outs) begin
    real ph;
    ph = $realtime - T * $floor($realtime / T);
    if (reset_seen && rst_n === 1'b1 && (ph < T / 2 - 0.001 || ph > T / 2 + 0.001))
      fail($sformatf("outputs changed %0.3f ns after a rising edge, not on the falling edge: %b", ph, outs));
    if (reset_seen && $isunknown(outs)) fail($sformatf("unknown output %b", outs));
  end

  always @(negedge clk) begin
    if (rst_n === 1'b1 && reset_seen) fcount_rel++;
    #1;
    if (reset_seen && $isunknown(outs)) fail($sformatf("unknown output %b", outs));
    if (cal_done && cal_done_edge < 0) cal_done_edge = fcount_rel;
    if (valid === 1'b1) begin
      if (valid_edge < 0) valid_edge = fcount_rel;
      got.push_back(code);
    end
    if (cal_done && (half != 0 || cal_sel != 0 || ref_sel != 0))
      fail("after cal_done: half, cal_sel and ref_sel must be 0");
  end

  initial begin
    for (int k = 1; k <= 3; k++) begin
      real r;
      off[k] = 0.0;
      step[k] = 1.0;
      if ($value$plusargs($sformatf("off%0d=%%f", k), r)) off[k] = r;
      if ($value$plusargs($sformatf("step%0d=%%f", k), r)) step[k] = r;
    end
    if (!$value$plusargs("mode=%s", mode)) mode = "window";
    rst_n = 1'b1;
    #10 rst_n = 1'b0;
    #1 if ($isunknown(outs)) fail("outputs unknown 1 ns into reset");
    reset_seen = 1'b1;   // checks from here: a netlist may pass through x within the reset's instant
    #(T_REL - 11) rst_n = 1'b1;
    #(NCYC * T);

    $display("cal_done_cycle = %0d", cal_done_edge);
    $display("trim1 = %0d", trim1);
    $display("trim2 = %0d", trim2);
    $display("trim3 = %0d", trim3);
    $display("range_flag1 = %0d", range_flag[1]);
    $display("range_flag2 = %0d", range_flag[2]);
    $display("range_flag3 = %0d", range_flag[3]);
    $display("first_valid_cycle = %0d", valid_edge);
    if (cal_done_edge != 22) fail($sformatf("cal_done at falling edge %0d, not 22", cal_done_edge));
    if (cal_done_edge > 40 || cal_done_edge < 0) fail("calibration did not finish within 40 cycles");
    if (trim1 != expected_trim(off[1], step[1])) fail($sformatf("trim1 %0d, expected %0d", trim1, expected_trim(off[1], step[1])));
    if (trim2 != expected_trim(off[2], step[2])) fail($sformatf("trim2 %0d, expected %0d", trim2, expected_trim(off[2], step[2])));
    if (trim3 != expected_trim(off[3], step[3])) fail($sformatf("trim3 %0d, expected %0d", trim3, expected_trim(off[3], step[3])));
    if (range_flag[1] != (trim1 == 0 || trim1 == 15)) fail("range_flag1 wrong");
    if (range_flag[2] != (trim2 == 0 || trim2 == 15)) fail("range_flag2 wrong");
    if (range_flag[3] != (trim3 == 0 || trim3 == 15)) fail("range_flag3 wrong");
    // a decision registered at falling edge n is the code at edge n + 1: the ramp's first step,
    // strobed on the rising edge after cal_done (edge 22), is registered at 23 and shown at 24
    if (valid_edge != 24) fail($sformatf("first valid code at falling edge %0d, not 24", valid_edge));
    if (got.size() < 64) fail($sformatf("only %0d valid codes", got.size()));
    else begin
      int bad;
      bad = 0;
      for (int i = 0; i < 64; i++) if (got[i] != i) bad++;
      $display("ramp_codes_wrong = %0d", bad);
      if (bad) fail($sformatf("%0d of the 64 ramp codes out of order", bad));
    end
    $display("errors = %0d", errors);
    $finish;
  end
endmodule
