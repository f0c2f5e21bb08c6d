// Step bench of the channel model: trim at enable, a 5 uA step in range 0, then a 1 uA step in range 1.
`timescale 1ns / 1ps

module tb_step;
  logic clk = 1'b0;
  logic en;
  logic rng = 1'b0;
  real  iin = 0.0;
  real  out;
  logic ready;
  logic [5:0] code;

  // TIMES IN US, AS THE TRANSISTOR DECK HAS THEM
  real t_en = 1.05, t_edge = 0.1, t_window = 5.0;
  real t_zero0 = 81.0, t_step0 = 86.0, t_settled0 = 101.0, t_back = 106.0, t_range = 107.0;
  real t_zero1 = 116.0, t_step1 = 121.0, t_settled1 = 136.0, t_end = 141.0;
  real i_step0 = 5e-6, i_step1 = 1e-6;
  real t_ready = -1.0;
  real sum[4] = '{0.0, 0.0, 0.0, 0.0};
  integer count[4] = '{0, 0, 0, 0};
  logic [5:0] code_ready;

  astartrim_model dut (.clk(clk), .en(en), .rng(rng), .iin(iin), .out(out), .ready(ready), .code(code));

  // CLOCK, 1 MHZ, FIRST RISING EDGE AT 0.5 US
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // ENABLE
  // en low from 1 ns clears the search, high at t_en.
  initial begin
    void'($value$plusargs("t_zero0_us=%f", t_zero0));
    void'($value$plusargs("t_step0_us=%f", t_step0));
    void'($value$plusargs("t_settled0_us=%f", t_settled0));
    void'($value$plusargs("t_back_us=%f", t_back));
    void'($value$plusargs("t_range_us=%f", t_range));
    void'($value$plusargs("t_zero1_us=%f", t_zero1));
    void'($value$plusargs("t_step1_us=%f", t_step1));
    void'($value$plusargs("t_settled1_us=%f", t_settled1));
    void'($value$plusargs("t_end_us=%f", t_end));
    #1 en = 1'b0;
    #(1e3 * t_en - 1) en = 1'b1;
  end

  always @(posedge ready)
    if (t_ready < 0) begin
      t_ready = $realtime / 1e3;
      code_ready = code;
    end

  // a ramp of t_edge from a to b starting at t0 (us), at time now (ns)
  function automatic real ramp(input real now, input real t0, input real a, input real b);
    if (now <= 1e3 * t0) return a;
    if (now >= 1e3 * (t0 + t_edge)) return b;
    return a + (b - a) * (now - 1e3 * t0) / (1e3 * t_edge);
  endfunction

  function automatic bit inside_window(input real now, input real t0);
    return now > 1e3 * t0 && now <= 1e3 * (t0 + t_window);
  endfunction

  // INPUT, RANGE AND THE FOUR WINDOWS, 10 NS SAMPLES
  initial begin
    forever begin
      #10;
      if ($realtime < 1e3 * t_back) iin = ramp($realtime, t_step0, 0.0, i_step0);
      else if ($realtime < 1e3 * t_step1) iin = ramp($realtime, t_back, i_step0, 0.0);
      else iin = ramp($realtime, t_step1, 0.0, i_step1);
      rng = $realtime > 1e3 * t_range;

      if (inside_window($realtime, t_zero0)) begin sum[0] += out; count[0] += 1; end
      if (inside_window($realtime, t_settled0)) begin sum[1] += out; count[1] += 1; end
      if (inside_window($realtime, t_zero1)) begin sum[2] += out; count[2] += 1; end
      if (inside_window($realtime, t_settled1)) begin sum[3] += out; count[3] += 1; end

      if ($realtime >= 1e3 * t_end) begin
        if (t_ready < 0) $fatal(1, "tb_step: no ready");
        foreach (count[i]) if (count[i] == 0) $fatal(1, "tb_step: window %0d is empty", i);
        $display("model ready_us %0.4f code %0d code_end %0d out_zero0_v %0.6f out_step0_v %0.6f out_zero1_v %0.6f out_step1_v %0.6f",
                 t_ready - t_en, code_ready, code, sum[0] / count[0], sum[1] / count[1],
                 sum[2] / count[2], sum[3] / count[3]);
        $finish;
      end
    end
  end
endmodule
