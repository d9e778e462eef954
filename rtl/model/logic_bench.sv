`timescale 1ns / 1ps

module logic_bench;
  localparam real DT = 0.5;
  localparam real TPER = 100.0;
  localparam real EDGE = 1.0;
  localparam int CAL_LIMIT = 40;
  localparam int CONVERSIONS = 6;

  logic clk;
  logic rst_n;
  real x;
  logic [5:0] code;
  logic valid;
  logic cal_done;
  logic [1:0] ref_sel;
  logic [3:0] trim1, trim2, trim3;
  logic [3:1] range_flag;

  fritfold_model #(.DT(DT)) adc (.*);

  logic [24:0] outputs;
  assign outputs = {code, valid, cal_done, ref_sel, trim1, trim2, trim3, range_flag};
  localparam logic [24:0] RESET_VALUES = {6'd0, 1'b0, 1'b0, 2'd0, 4'd8, 4'd8, 4'd8, 3'b000};

  string params;
  real x_input;
  int errors, unknown;
  logic watching;

  // the instrument: the input, or the level that ref_sel asks for, through 50 ohm with 1 ns edges
  real x_from, x_to, t_change;

  function automatic real wanted(input logic [1:0] sel);
    return sel === 2'd1 ? 0.0 : sel === 2'd2 ? 0.2 : sel === 2'd3 ? 0.1 : x_input;
  endfunction

  always @(ref_sel) begin
    x_from = x;
    x_to = wanted(ref_sel);
    t_change = $realtime;
  end

  initial begin
    x = 0.0;
    x_from = 0.0;
    x_to = 0.0;
    t_change = 0.0;
    #(DT / 2);
    forever begin
      if ($realtime - t_change >= EDGE) x = x_to;
      else x = x_from + (x_to - x_from) * ($realtime - t_change) / EDGE;
      #(DT);
    end
  end

  initial begin
    clk = 1'b0;
    #(TPER / 2);
    forever begin
      clk = 1'b1;
      #(TPER / 2);
      clk = 1'b0;
      #(TPER / 2);
    end
  end

  // unknown outputs, on every change and 1 ns after every clock edge
  task automatic check_known(input string where);
    if (watching && $isunknown(outputs)) begin
      unknown++;
      if (unknown <= 10) $display("unknown output at %0.1f ns (%s): %b", $realtime, where, outputs);
    end
  endtask

  always @(outputs) check_known("change");
  always @(clk) begin
    #1;
    check_known("edge + 1 ns");
  end

  task automatic expect_reset_values(input string where);
    if (outputs !== RESET_VALUES) begin
      errors++;
      $display("%s at %0.1f ns: outputs %b, reset values %b", where, $realtime, outputs,
               RESET_VALUES);
    end
  endtask

  // falling edges from the release of rst_n to cal_done, or -1 past the limit
  task automatic calibrate(output int edges);
    int falls;
    edges = -1;
    for (falls = 1; falls <= CAL_LIMIT && edges < 0; falls++) begin
      @(negedge clk);
      #1;
      if (cal_done === 1'b1) edges = falls;
    end
  endtask

  // the code at the fourth falling edge, held through the sixth, or -1
  task automatic convert(output int held);
    int n;
    held = -1;
    for (n = 0; n < CONVERSIONS; n++) begin
      @(negedge clk);
      #1;
      if (n == 3) held = valid === 1'b1 ? int'(code) : -1;
      else if (n > 3 && (valid !== 1'b1 || int'(code) != held)) held = -1;
    end
  endtask

  int reference_edges, reference_code;
  logic [3:0] reference_trims [1:3];
  logic [3:1] reference_flags;

  // rst_n low for `width` ns from `delay` ns after a rising edge, then calibration and conversions
  // again; a case starts converting, or `calibrating_edges` falling edges into a calibration
  task automatic reset_case(input string name, input int calibrating_edges, input real delay,
                            input real width);
    int errors_before, unknown_before, falls, edges, held;
    errors_before = errors;
    unknown_before = unknown;

    if (calibrating_edges > 0) begin
      @(posedge clk);
      #20;
      rst_n = 1'b0;
      #(1.5 * TPER);
      rst_n = 1'b1;
      for (falls = 0; falls < calibrating_edges; falls++) @(negedge clk);
      #1;
      if (ref_sel === 2'd0 || cal_done !== 1'b0) begin
        errors++;
        $display("%s: not calibrating at the reset (ref_sel %b, cal_done %b)", name, ref_sel,
                 cal_done);
      end
    end else if (valid !== 1'b1 || cal_done !== 1'b1) begin
      errors++;
      $display("%s: not converting at the reset", name);
    end

    @(posedge clk);
    #(delay);
    rst_n = 1'b0;
    #1;
    expect_reset_values({name, ": 1 ns into the reset"});
    #(width - 1.0);
    expect_reset_values({name, ": at the release"});
    rst_n = 1'b1;

    calibrate(edges);
    if (edges < 0) begin
      errors++;
      $display("%s: no cal_done within %0d falling edges", name, CAL_LIMIT);
    end
    if (trim1 !== reference_trims[1] || trim2 !== reference_trims[2] || trim3 !== reference_trims[3]
        || range_flag !== reference_flags) begin
      errors++;
      $display("%s: trims %0d %0d %0d flags %b after the reset, %0d %0d %0d %b before", name,
               trim1, trim2, trim3, range_flag, reference_trims[1], reference_trims[2],
               reference_trims[3], reference_flags);
    end
    convert(held);
    if (held != reference_code) begin
      errors++;
      $display("%s: code %0d after the reset, %0d before", name, held, reference_code);
    end
    $display("case %s errors %0d unknown %0d cal_edges %0d", name, errors - errors_before,
             unknown - unknown_before, edges);
  endtask

  initial begin
    errors = 0;
    unknown = 0;
    watching = 1'b0;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("x=%f", x_input)) $fatal(1, "no +x=VOLTS");
    adc.load(params);

    // power-up reset before any clock edge, released between falling edges as in the records bench
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    expect_reset_values("power-up: 1 ns into the reset");
    #(3.2 * TPER - 1.0);
    expect_reset_values("power-up: at the release");
    rst_n = 1'b1;
    calibrate(reference_edges);
    reference_trims[1] = trim1;
    reference_trims[2] = trim2;
    reference_trims[3] = trim3;
    reference_flags = range_flag;
    convert(reference_code);
    $write("reference errors %0d unknown %0d cal_edges %0d ", errors, unknown, reference_edges);
    $display("trims %0d %0d %0d flags %0d %0d %0d code %0d", trim1, trim2, trim3, range_flag[1],
             range_flag[2], range_flag[3], reference_code);

    // off every edge: inside the high phase, then for two and a half periods
    reset_case("conversion_short", 0, 10.0, 30.0);
    reset_case("conversion_long", 0, 70.0, 250.0);

    // inside the low phase in stage 2's search, then across stage 1's settling edges
    reset_case("calibration_short", 13, 60.0, 30.0);
    reset_case("calibration_long", 4, 20.0, 120.0);
    $finish;
  end

endmodule
