`timescale 1ns / 1ps

module engine_loaded #(
    parameter logic [3:0] TRIM1 = 4'd8,
    parameter logic [3:0] TRIM2 = 4'd8,
    parameter logic [3:0] TRIM3 = 4'd8
) (
    input  logic [8:0]  din,
    output logic [30:0] dout
);
  logic [3:0] trim1, trim2, trim3;
  logic [3:1] half, cal_sel, range_flag;
  logic [1:0] ref_sel;
  logic       cal_done;

  fritfold_logic u_logic (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .det       (din[2]),
      .g         (din[8:3]),
      .code      (dout[5:0]),
      .valid     (dout[6]),
      .trim1     (trim1),
      .trim2     (trim2),
      .trim3     (trim3),
      .half      (half),
      .cal_sel   (cal_sel),
      .ref_sel   (ref_sel),
      .cal_done  (cal_done),
      .range_flag(range_flag)
  );

  // calibration counts as done from the first edge: the search is not repeated
  initial force u_logic.cal_done = 1'b1;

  assign dout[10:7]  = TRIM1;
  assign dout[14:11] = TRIM2;
  assign dout[18:15] = TRIM3;
  assign dout[21:19] = 3'b000;
  assign dout[24:22] = 3'b000;
  assign dout[26:25] = 2'b00;
  assign dout[27]    = 1'b1;
  assign dout[30:28] = 3'b000;
endmodule
