`timescale 1ns / 1ps

module fritfold_logic #(
    // comparator bit inversions
    parameter logic [6:1] POL = 6'b000000
) (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic [6:1] g,           // comparator decisions
    input  logic       det,         // 1: trim code must grow
    output logic [5:0] code,        // binary output code
    output logic       valid,       // code holds a conversion
    output logic [3:0] trim1,       // offset binary
    output logic [3:0] trim2,
    output logic [3:0] trim3,
    output logic [3:1] half,        // half-step units
    output logic [3:1] cal_sel,     // one-hot detector routing
    output logic [1:0] ref_sel,     // 0 input, 1: 0 mV, 2: +200 mV, 3: +100 mV
    output logic       cal_done,
    output logic [3:1] range_flag   // sticky
);

  // instrument levels for stages 1 to 3
  localparam logic [1:0] LEVEL1 = 2'd1, LEVEL2 = 2'd2, LEVEL3 = 2'd3;
  localparam logic [3:0] MID = 4'd8;  // offset-binary mid code, MSB on trial
  localparam int WAIT_EDGES = 2;      // settling edges after a stage's level and switch change

  typedef enum logic [2:0] {
    S_START,    // first edge after reset release: set up stage 1
    S_WAIT,     // settling after a stage's set-up
    S_SEARCH,   // one trim bit decided per edge, MSB first
    S_RELEASE,  // input released; cal_done on the next edge
    S_DONE      // converting
  } state_t;

  // reset synchroniser
  logic [1:0] sync;
  logic run;  // rises on the second falling edge after rst_n

  // every register is clocked on clk's falling edge, half a period after the comparators' strobe,
  // because they hold their decisions only through the low phase
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) sync <= 2'b00;
    else        sync <= {sync[0], 1'b1};

  assign run = sync[1];

  // calibration engine
  state_t     state;
  logic [1:0] stage;   // 0..2: stage being calibrated (stage k = stage + 1)
  logic [1:0] bitn;    // trim bit under test (3 = MSB)
  logic [0:0] wcnt;    // settling edges counted (one bit: WAIT_EDGES is at most 2)
  logic [3:0] trim [3];

  // the code after this edge's decision on bit `bitn`, with the next lower bit put on trial
  function automatic logic [3:0] decide(input logic [3:0] t, input logic [1:0] b, input logic d);
    logic [3:0] r;
    r = t;
    r[b] = d;                     // keep the bit if det = 1 (grow), clear it otherwise
    if (b != 2'd0) r[b - 1] = 1'b1;
    return r;
  endfunction

  logic [3:0] next_trim;  // the searched stage's code after this edge
  assign next_trim = decide(trim[stage], bitn, det);

  always_ff @(negedge clk or negedge run)
    if (!run) begin
      state      <= S_START;
      stage      <= 2'd0;
      bitn       <= 2'd3;
      wcnt       <= '0;
      trim[0]    <= MID;
      trim[1]    <= MID;
      trim[2]    <= MID;
      half       <= '0;
      cal_sel    <= '0;
      ref_sel    <= 2'd0;
      cal_done   <= 1'b0;
      range_flag <= '0;
    end else begin
      case (state)
        S_START: begin
          start_stage(2'd0);
        end
        S_WAIT: begin
          wcnt <= wcnt + 1'b1;
          if (wcnt == WAIT_EDGES - 1) state <= S_SEARCH;
        end
        S_SEARCH: begin
          trim[stage] <= next_trim;
          if (bitn != 2'd0) begin
            bitn <= bitn - 1'b1;
          end else begin
            if (next_trim == 4'd0 || next_trim == 4'd15) range_flag[stage + 1] <= 1'b1;
            if (stage != 2'd2) begin
              start_stage(stage + 1'b1);
            end else begin
              half    <= '0;
              cal_sel <= '0;
              ref_sel <= 2'd0;
              state   <= S_RELEASE;
            end
          end
        end
        S_RELEASE: begin
          cal_done <= 1'b1;
          state    <= S_DONE;
        end
        default: ;  // S_DONE: codes hold
      endcase
    end

  // set up stage s (0-based): its level, its switch, mid code with the half step on
  task automatic start_stage(input logic [1:0] s);
    stage      <= s;
    bitn       <= 2'd3;
    wcnt       <= '0;
    trim[s]    <= MID;
    half       <= 3'b001 << s;
    cal_sel    <= 3'b001 << s;
    ref_sel    <= (s == 2'd0) ? LEVEL1 : (s == 2'd1) ? LEVEL2 : LEVEL3;
    state      <= S_WAIT;
  endtask

  assign trim1 = trim[0];
  assign trim2 = trim[1];
  assign trim3 = trim[2];

  // conversion and Gray decode
  logic [6:1] g_q;   // decisions registered on the falling edge
  logic       g_v;   // g_q holds a conversion made after calibration

  // reflected Gray to binary: b5 = g1, b(i) = b(i+1) ^ g(6-i)
  function automatic logic [5:0] gray2bin(input logic [6:1] gr);
    logic [5:0] b;
    b[5] = gr[1];
    for (int i = 4; i >= 0; i--) b[i] = b[i + 1] ^ gr[6 - i];
    return b;
  endfunction

  always_ff @(negedge clk or negedge run)
    if (!run) begin
      g_q   <= '0;
      g_v   <= 1'b0;
      code  <= '0;
      valid <= 1'b0;
    end else begin
      g_q   <= g ^ POL;
      g_v   <= cal_done;
      code  <= g_v ? gray2bin(g_q) : 6'd0;
      valid <= g_v;
    end

endmodule
