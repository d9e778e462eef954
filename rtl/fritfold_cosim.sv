// Fritfold engine as ngspice's d_cosim sees it: one input and one output vector, so the bit
// order on the XSPICE instance is fixed by the index alone (d_cosim with Icarus, "ivlng").
//   din[0] clk, din[1] rst_n, din[2] det, din[8:3] g[6:1]
//   dout[5:0] code, [6] valid, [10:7] trim1, [14:11] trim2, [18:15] trim3, [21:19] half[3:1],
//   [24:22] cal_sel[3:1], [26:25] ref_sel, [27] cal_done, [30:28] range_flag[3:1]
`timescale 1ns / 1ps

module fritfold_cosim (
    input  logic [8:0]  din,
    output logic [30:0] dout
);
  fritfold_logic u_logic (
      .clk       (din[0]),
      .rst_n     (din[1]),
      .det       (din[2]),
      .g         (din[8:3]),
      .code      (dout[5:0]),
      .valid     (dout[6]),
      .trim1     (dout[10:7]),
      .trim2     (dout[14:11]),
      .trim3     (dout[18:15]),
      .half      (dout[21:19]),
      .cal_sel   (dout[24:22]),
      .ref_sel   (dout[26:25]),
      .cal_done  (dout[27]),
      .range_flag(dout[30:28])
  );
endmodule
