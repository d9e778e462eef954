`timescale 1ns / 1ps

module model_tb;
  localparam real DT = 0.5;
  localparam real EDGE = 1.0;
  localparam int LEAD_IN = 2;
  localparam int MAX_RECORDS = 8;
  localparam int CAL_LIMIT = 60;

  real tper;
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

  // records: a ramp holds x0 + j step for conversion j; a sine's phase is zero `lead` ns
  // before the first strobe
  logic is_sine [MAX_RECORDS];
  real first [MAX_RECORDS];
  real step [MAX_RECORDS];
  real freq [MAX_RECORDS];
  real lead [MAX_RECORDS];
  int count [MAX_RECORDS];
  int records;

  real x_from, x_to, t_change;
  real sine_amp, sine_freq, sine_t0;
  logic sine_on;
  string params, plan, out;
  integer fd_out;

  function automatic real level(input logic [1:0] sel);
    return sel == 2'd1 ? 0.0 : sel == 2'd2 ? 0.2 : 0.1;
  endfunction

  task automatic step_to(input real value);
    x_from = x;
    x_to = value;
    t_change = $realtime;
    sine_on = 1'b0;
  endtask

  task automatic read_plan;
    integer fd, n;
    string word;
    real a, b, l;
    int c;
    records = 0;
    fd = $fopen(plan, "r");
    if (fd == 0) $fatal(1, "no plan file %s", plan);
    while (!$feof(fd)) begin
      n = $fscanf(fd, "%s %f %f %d %f\n", word, a, b, c, l);
      if (n != 5 || !(word == "ramp" || word == "sine") || c < 1 || records == MAX_RECORDS)
        $fatal(1, "garbled plan line in %s", plan);
      is_sine[records] = word == "sine";
      first[records] = a;
      step[records] = is_sine[records] ? 0.0 : b;
      freq[records] = is_sine[records] ? b : 0.0;
      lead[records] = l;
      count[records] = c;
      records++;
    end
    $fclose(fd);
  endtask

  // the instrument's output, through 50 ohm with 1 ns edges
  initial begin
    x = 0.0;
    x_from = 0.0;
    x_to = 0.0;
    t_change = 0.0;
    sine_on = 1'b0;
    // x is set half a step ahead, at the time of the model's next step
    #(DT / 2);
    forever begin
      if (sine_on) x = sine_amp * $sin(6.283185307179586 * sine_freq * 1e-9 * ($realtime + DT / 2 - sine_t0));
      else if ($realtime + DT / 2 - t_change >= EDGE) x = x_to;
      else x = x_from + (x_to - x_from) * ($realtime + DT / 2 - t_change) / EDGE;
      #(DT);
    end
  end

  initial begin
    clk = 1'b0;
    if (!$value$plusargs("tper=%f", tper)) tper = 100.0;
    #(tper / 2);
    forever begin
      clk = 1'b1;
      #(tper / 2);
      clk = 1'b0;
      #(tper / 2);
    end
  end

  int rec, conv, cycles, tag_rec_a, tag_conv_a, tag_rec_b, tag_conv_b;
  real x_a;
  logic released;

  always @(posedge clk) if (released && !cal_done) cycles++;

  initial begin
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params=FILE");
    if (!$value$plusargs("plan=%s", plan)) $fatal(1, "no +plan=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "no +out=FILE");
    adc.load(params);
    read_plan();
    fd_out = $fopen(out, "w");
    if (fd_out == 0) $fatal(1, "can't write %s", out);

    rst_n = 1'b0;
    released = 1'b0;
    cycles = 0;
    #(3.2 * tper);
    rst_n = 1'b1;
    released = 1'b1;

    // calibration: the instrument answers ref_sel
    while (!cal_done) begin
      @(negedge clk);
      #0.001;
      if (ref_sel != 2'd0) step_to(level(ref_sel));
      else if (x_to != first[0]) step_to(first[0]);
      if (cycles > CAL_LIMIT) begin
        $fdisplay(fd_out, "cal_cycles -1");
        $fclose(fd_out);
        $fatal(1, "calibration did not end within %0d cycles", CAL_LIMIT);
      end
    end
    $fdisplay(fd_out, "cal_cycles %0d", cycles);
    $fdisplay(fd_out, "trims %0d %0d %0d", trim1, trim2, trim3);
    $fdisplay(fd_out, "flags %0d %0d %0d", range_flag[1], range_flag[2], range_flag[3]);

    // records, each after LEAD_IN conversions that are not written
    tag_rec_a = -1;
    tag_rec_b = -1;
    for (rec = 0; rec <= records; rec++) begin
      for (conv = -LEAD_IN; conv < (rec < records ? count[rec] : 0); conv++) begin
        @(negedge clk);
        #0.001;
        if (tag_rec_a >= 0) $fdisplay(fd_out, "conv %0d %0d %.9e %0d %0d", tag_rec_a, tag_conv_a, x_a, code, valid);
        tag_rec_a = tag_rec_b;
        tag_conv_a = tag_conv_b;
        x_a = adc.x_strobe;
        if (rec == records) begin
          tag_rec_b = -1;
        end else begin
          if (!is_sine[rec]) begin
            step_to(first[rec] + (conv < 0 ? 0 : conv) * step[rec]);
          end else if (conv == -LEAD_IN) begin
            sine_amp = first[rec];
            sine_freq = freq[rec];
            sine_t0 = $realtime + (LEAD_IN + 0.5) * tper - lead[rec];
            sine_on = 1'b1;
          end
          tag_rec_b = conv < 0 ? -1 : rec;
          tag_conv_b = conv;
        end
      end
    end
    $fclose(fd_out);
    $finish;
  end

endmodule
