// Step bench of the channel model: trim at enable, then 0 to 5 uA after ready.
`timescale 1ns / 1ps

module tb_step;
  logic clk = 1'b0;
  logic en;
  real  iin = 0.0;
  real  out;
  logic ready;
  logic [5:0] code;

  // times in us, as the transistor channel's deck has them
  real t_en = 1.05, t_step = 86.0, t_edge = 0.1, t_zero = 81.0, t_settled = 101.0, t_end = 106.0;
  real i_step = 5e-6;
  real t_ready = -1.0, sum0 = 0.0, sum5 = 0.0;
  integer n0 = 0, n5 = 0;

  astartrim_model dut (.clk(clk), .en(en), .iin(iin), .out(out), .ready(ready), .code(code));

  // 1 MHz clock, first rising edge at 0.5 us
  initial begin
    #500;
    forever begin
      clk = 1'b1;
      #500;
      clk = 1'b0;
      #500;
    end
  end

  // en low from 1 ns (clears the search), high at t_en
  initial begin
    void'($value$plusargs("t_step_us=%f", t_step));
    void'($value$plusargs("t_zero_us=%f", t_zero));
    void'($value$plusargs("t_settled_us=%f", t_settled));
    void'($value$plusargs("t_end_us=%f", t_end));
    void'($value$plusargs("i_step=%f", i_step));
    #1 en = 1'b0;
    #(1e3 * t_en - 1) en = 1'b1;
  end

  always @(posedge ready) if (t_ready < 0) t_ready = $realtime / 1e3;

  // input ramp and the two windows, 10 ns samples
  initial begin
    forever begin
      #10;
      if ($realtime >= 1e3 * (t_step + t_edge)) iin = i_step;
      else if ($realtime > 1e3 * t_step) iin = i_step * ($realtime - 1e3 * t_step) / (1e3 * t_edge);
      if ($realtime > 1e3 * t_zero && $realtime <= 1e3 * (t_zero + 5.0)) begin
        sum0 += out;
        n0 += 1;
      end
      if ($realtime > 1e3 * t_settled && $realtime <= 1e3 * t_end) begin
        sum5 += out;
        n5 += 1;
      end
      if ($realtime >= 1e3 * t_end) begin
        if (t_ready < 0) $fatal(1, "tb_step: no ready");
        $display("model ready_us %0.4f code %0d out_zero_v %0.6f out_step_v %0.6f", t_ready - t_en, code,
                 sum0 / n0, sum5 / n5);
        $finish;
      end
    end
  end
endmodule
