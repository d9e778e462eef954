`timescale 1ns / 1ps

module tb_reset;
  localparam real T = 100.0;
  localparam int SEED = 12345;

  logic clk = 1'b0, rst_n;
  logic [6:1] g;
  logic det;
  logic [5:0] code;
  logic valid, cal_done;
  logic [3:0] trim1, trim2, trim3;
  logic [3:1] half, cal_sel, range_flag;
  logic [1:0] ref_sel;

  fritfold_logic dut (.*);

  logic [30:0] outs;
  assign outs = {range_flag, cal_done, ref_sel, cal_sel, half, trim3, trim2, trim1, valid, code};
  // reset values: trims at mid code 8, everything else 0
  localparam logic [30:0] RESET_OUTS = {3'b000, 1'b0, 2'b00, 3'b000, 3'b000, 4'd8, 4'd8, 4'd8, 1'b0, 6'd0};

  int unknown = 0, errors = 0, seed = SEED, falls = 0, cal_done_edge = -1;
  logic armed = 1'b0;   // checking starts 1 ns after rst_n first falls

  always begin
    clk = 1'b1;
    #(T / 2) clk = 1'b0;
    #(T / 2);
  end

  // comparators: unknown for 5 ns after each strobe, then a pseudo-random decision
  always @(posedge clk) begin
    g <= 'x;
    det <= 1'bx;
    #5;
    g <= $random(seed);
    det <= $random(seed);
  end

  task automatic check(input string where);
    if (armed && $isunknown(outs)) begin
      unknown++;
      if (unknown <= 10) $display("unknown output at %0.1f ns (%s): %b", $realtime, where, outs);
    end
  endtask

  always @(outs) check("change");
  always @(posedge clk) begin #1 check("rise + 1 ns"); end
  always @(negedge clk) begin
    falls++;
    #1 check("fall + 1 ns");
    if (cal_done === 1'b1 && cal_done_edge < 0) cal_done_edge = falls;
  end

  initial begin
    // reset before any clock edge
    rst_n = 1'bx;
    #1 rst_n = 1'b0;
    #1 armed = 1'b1;
    check("reset, before any falling edge");
    if (outs !== RESET_OUTS) begin
      errors++;
      $display("FAIL: reset values before any clock edge: %b", outs);
    end
    #(3 * T) rst_n = 1'b1;                     // 302 ns: between falling edges
    falls = 0;
    #(60 * T + 23);                            // converting by now; 23 ns after a rising edge
    if (cal_done !== 1'b1) begin
      errors++;
      $display("FAIL: calibration not done 60 cycles after reset release");
    end
    $display("cal_done_cycle_first = %0d", cal_done_edge);
    if (cal_done_edge != 22) errors++;

    // reset in mid-conversion, off any edge
    rst_n = 1'b0;
    #1 if (outs !== RESET_OUTS) begin
      errors++;
      $display("FAIL: reset values 1 ns into a reset in mid-conversion: %b", outs);
    end
    #(2 * T) rst_n = 1'b1;
    falls = 0;
    cal_done_edge = -1;
    #(40 * T);
    $display("cal_done_cycle_second = %0d", cal_done_edge);
    if (cal_done_edge != 22) errors++;
    $display("unknown_outputs = %0d", unknown);
    $display("errors = %0d", errors + unknown);
    $finish;
  end
endmodule
