// Routed search against its RTL: both around one channel model, every output compared.
`timescale 1ns / 1ps

module tb_gates;
  logic clk = 1'b0, en;   // en undefined until power-up drives it low
  logic clear = 1'b0;     // power-on clear, rising with the supply as the analog top's
  initial #1 clear = 1'b1;  // after time 0, so that the flops see its edge
  real iin = 0.0, out;
  logic ready;
  logic [5:0] code;
  integer checks = 0, mismatches = 0;

  // ROUTED AND RTL
  // RTL search inside the model, the routed netlist beside it on the model's latch output
  astartrim_model dut (.clk(clk), .en(en), .clear(clear), .rng(1'b0), .iin(iin), .out(out), .ready(ready),
                       .code(code));  // range 0
  wire g_cal, g_fol, g_rst, g_lclk, g_ready;
  wire [5:0] g_t;
  astartrim_sar_gates gates (.clk(clk), .en(en), .cmp(dut.q), .clear(clear), .cal(g_cal), .fol(g_fol),
                             .rst(g_rst), .lclk(g_lclk), .t(g_t), .ready(g_ready));

  always #500 clk = ~clk;  // 1 MHz

  // COMPARE
  // every output, each half cycle, 100 ns after the edge
  task automatic compare(input string when);
    checks = checks + 1;
    if ({g_cal, g_fol, g_rst, g_lclk, g_t, g_ready} !== {dut.cal, dut.fol, dut.rst, dut.lclk, code, ready}) begin
      mismatches = mismatches + 1;
      $display("MISMATCH at %0t (%s): gates cal fol rst lclk t ready = %b %b %b %b %b %b, RTL %b %b %b %b %b %b",
               $time, when, g_cal, g_fol, g_rst, g_lclk, g_t, g_ready,
               dut.cal, dut.fol, dut.rst, dut.lclk, code, ready);
    end
  endtask

  // GATED CLOCK
  // The kit's clock gate passes no rising edge from the routed ready's rise until en falls.
  integer gated_rises = 0, rises_at_ready = 0;
  always @(posedge gates.clock_gate.GCLK) gated_rises = gated_rises + 1;
  always @(posedge g_ready) rises_at_ready = gated_rises;

  task automatic check_gate_closed(input string when);
    checks = checks + 1;
    if (g_ready !== 1'b1 || gated_rises != rises_at_ready) begin
      mismatches = mismatches + 1;
      $display("MISMATCH at %0t (%s): routed ready %b, %0d rising edges of the gated clock after ready",
               $time, when, g_ready, gated_rises - rises_at_ready);
    end
  endtask

  // RUN
  integer k;
  initial begin
    $timeformat(-9, 0, " ns", 0);
    #1 en = 1'b0;
    #99 compare("en low at power-up, power-on clear");
    #300 clear = 1'b0;
    #1 compare("power-on clear released");

    // a whole search and 20 cycles after ready
    @(negedge clk); #100 en = 1'b1;
    for (k = 0; k < 2 * 100; k = k + 1) begin
      @(clk); #100 compare("search");
    end

    // en low mid-search clears both at once, then a whole new search
    @(negedge clk); #1 check_gate_closed("search");
    en = 1'b0; #99 compare("en low after ready");
    repeat (2) @(posedge clk);
    @(negedge clk); #100 en = 1'b1;
    repeat (30) @(posedge clk);
    #200 en = 1'b0; #1 compare("en low mid-search");
    repeat (3) @(posedge clk);
    @(negedge clk); #100 en = 1'b1;
    for (k = 0; k < 2 * 100; k = k + 1) begin
      @(clk); #100 compare("restart");
    end
    @(negedge clk); #1 check_gate_closed("restart");

    // a clear with en high clears both at once, then a whole new search from its release
    @(negedge clk); #100 clear = 1'b1;
    #1 compare("clear after ready");
    repeat (2) @(posedge clk);
    @(negedge clk); #100 clear = 1'b0;
    repeat (40) @(posedge clk);
    #200 clear = 1'b1; #1 compare("clear mid-search");
    @(negedge clk); #100 clear = 1'b0;
    for (k = 0; k < 2 * 100; k = k + 1) begin
      @(clk); #100 compare("search after a clear");
    end
    @(negedge clk); #1 check_gate_closed("search after a clear");
    $display("offset %0.3f mV: code %0d, routed %0d", dut.analog.vos_mv, code, g_t);
    $display("checks = %0d", checks);
    $display("mismatches = %0d", mismatches);
    $finish;
  end
endmodule
