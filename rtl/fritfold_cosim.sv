`timescale 1ns / 1ps

// one input and one output vector, so that the bit order on the d_cosim instance is fixed by the
// index alone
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
