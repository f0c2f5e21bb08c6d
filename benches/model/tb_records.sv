// Records bench of the channel model: the trim at enable, then the residual or the transfer in either range.
`timescale 1ns / 1ps

module tb_records;
  logic clk = 1'b0;
  logic en;
  logic rng = 1'b0;
  real  iin = 0.0;
  real  out;
  logic ready;
  logic [5:0] code;

  string mode = "trim";
  integer range_select = 0;
  real   t_en = 1.05, t_ready, sum, span;
  integer n, level;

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

  // mean of out over the next us_long microseconds, 10 ns samples
  task automatic average(input real us_long, output real mean);
    sum = 0.0;
    n = 0;
    repeat ($rtoi(100.0 * us_long)) begin
      #10;
      sum += out;
      n += 1;
    end
    mean = sum / n;
  endtask

  // RUN
  initial begin
    real mean;
    void'($value$plusargs("mode=%s", mode));
    void'($value$plusargs("rng=%d", range_select));
    rng = (range_select == 1);
    span = rng ? 1e-6 : 5e-6;
    #1 en = 1'b0;
    #(1e3 * t_en - 1) en = 1'b1;
    fork
      wait (ready === 1'b1);
      #200000 $fatal(1, "tb_records: no ready within 200 us");
    join_any
    disable fork;
    t_ready = $realtime / 1e3 - t_en;

    // residual at zero input: 5 us to settle, 5 us of mean
    if (mode == "trim") begin
      #5000;
      average(5.0, mean);
      $display("record ready_us %0.4f code %0d residual_mv %0.5f", t_ready, code,
               1e3 * (mean - dut.analog.vref_v));
    end

    // transfer: the range's span in ten levels, 10 us each, the last 5 us averaged
    else if (mode == "linearity") begin
      for (level = 0; level <= 10; level++) begin
        iin = 0.1 * span * level;
        #5000;
        average(5.0, mean);
        $display("record_lin iin_ua %0.2f out_v %0.6f code %0d", 1e6 * iin, mean, code);
      end
    end
    else $fatal(1, "tb_records: unknown mode %s", mode);
    $finish;
  end
endmodule
