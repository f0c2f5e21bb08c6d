// RTL bench of the trim search, with a comparator stand-in that answers as the channel would.
`timescale 1ns / 1ps

module tb_astartrim_sar;
  logic clk = 1'b0, en, cmp = 1'b0;   // en undefined until power-up drives it low
  logic cal, fol, rst, lclk, ready;
  logic [5:0] t;
  integer failures = 0, checks = 0;
  real v;                    // residual offset, in steps, seen by the comparator stand-in
  integer lclk_pulses = 0;   // rising edges of lclk
  real lclk_rise_t, lclk_high_ns;

  astartrim_sar dut (.clk(clk), .en(en), .cmp(cmp), .cal(cal), .fol(fol), .rst(rst),
                     .lclk(lclk), .t(t), .ready(ready));

  always #500 clk = ~clk;    // 1 MHz

  // The comparator answers at the strobe (lclk rise), as the latch does, and holds between.
  always @(posedge lclk) begin
    cmp <= (32.0 - $itor(t) + v) > 0.0;
  end
  always @(posedge lclk) begin
    lclk_pulses = lclk_pulses + 1;
    lclk_rise_t = $realtime;
  end
  always @(negedge lclk) lclk_high_ns = $realtime - lclk_rise_t;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic integer expected_code(input real off);
    integer c;
    real x;
    x = 32.0 + off;
    c = $rtoi(x);
    if ($itor(c) < x) c = c + 1;          // ceil for x >= 0
    if (x < 0.0) c = 0;
    c = c - 1;
    if (c < 0) c = 0;
    if (c > 63) c = 63;
    return c;
  endfunction

  function automatic logic [5:0] code6(input real off);
    integer c;
    c = expected_code(off);
    return c[5:0];
  endfunction

  // Outputs after the k-th rising edge counted from en.
  task automatic check_cycle(input integer k);
    integer s, cy;
    logic ecal, efol, erst, erdy;
    ecal = 0; efol = 0; erst = 0; erdy = 0;
    if (k >= 3 && k <= 68) begin
      s  = (k - 3) / 11;
      cy = (k - 3) % 11;
      ecal = 1; efol = (cy <= 1); erst = (cy == 2);
    end else if (k == 69) begin
      ecal = 1; efol = 1;
    end else if (k >= 78) begin
      erdy = 1;
    end
    check(cal === ecal && fol === efol && rst === erst && ready === erdy,
          $sformatf("edge %0d: cal fol rst ready = %b%b%b%b, expected %b%b%b%b", k, cal, fol, rst,
                    ready, ecal, efol, erst, erdy));
    // the trial bit of slot s is set at the slot's first edge
    if (k >= 3 && k <= 68 && (k - 3) % 11 == 0)
      check(t[5 - (k - 3) / 11] === 1'b1, $sformatf("edge %0d: trial bit %0d not set", k, 5 - (k - 3) / 11));
  endtask

  // One search from en rising, v given; checks every edge, the strobes and the final code.
  task automatic search(input real off, input bit check_seq);
    integer k, pulses0;
    v = off;
    pulses0 = lclk_pulses;
    @(negedge clk); #100 en = 1'b1;        // en rises 400 ns before a rising edge
    for (k = 1; k <= 81; k = k + 1) begin
      @(posedge clk); #1;
      if (check_seq) check_cycle(k);
    end
    check(lclk_pulses - pulses0 == 6, $sformatf("v=%0.2f: %0d strobes, expected 6", off, lclk_pulses - pulses0));
    check(lclk_high_ns > 499.0 && lclk_high_ns < 501.0, $sformatf("strobe %0.1f ns wide, expected the clock's high half", lclk_high_ns));
    check(ready === 1'b1 && t === code6(off),
          $sformatf("v=%0.3f: code %0d ready %b, expected %0d", off, t, ready, expected_code(off)));
    // the code holds after ready whatever cmp does, and lclk stays low
    repeat (20) begin
      @(posedge clk); cmp = $urandom_range(1, 0);
      check(lclk === 1'b0, "lclk pulsed after ready");
    end
    check(t === code6(off) && ready === 1'b1, $sformatf("v=%0.3f: code did not hold after ready", off));
  endtask

  task automatic check_cleared(input string when);
    check(t === 6'b100000 && cal === 0 && fol === 0 && rst === 0 && lclk === 0 && ready === 0,
          $sformatf("%s: outputs t=%b cal=%b fol=%b rst=%b lclk=%b ready=%b, expected cleared", when,
                    t, cal, fol, rst, lclk, ready));
  endtask

  real offs[$] = '{0.0, 0.01, -0.01, 0.5, -0.5, 0.99, 1.0, -1.0, 2.7, -2.7, 7.3, -15.5, 16.2,
                   31.0, 31.2, -31.5, -32.0, -32.2, 40.0, -40.0, 13.0, -13.0, 5.49};
  integer i, k;

  initial begin
    // power-up: en driven low clears every flop
    en = 1'b0;
    #1 check_cleared("en low at power-up");
    repeat (3) @(posedge clk);
    check_cleared("en held low");
    // sequence and code, cycle by cycle, then the set of offsets
    search(2.7, 1'b1);
    foreach (offs[i]) begin
      @(negedge clk); en = 1'b0; #1 check_cleared("en falls after ready");
      repeat (2) @(posedge clk);
      search(offs[i], (i % 5) == 0);
    end
    // en low mid-search: cleared at once, without a clock edge
    @(negedge clk); en = 1'b0; repeat (2) @(posedge clk);
    v = -9.0;
    @(negedge clk); #100 en = 1'b1;
    repeat (30) @(posedge clk);
    #200 en = 1'b0; #1 check_cleared("en low mid-search (asynchronous)");
    repeat (5) @(posedge clk); check_cleared("en held low after mid-search");
    // restart after en fell mid-search: a whole new search
    search(-9.0, 1'b1);
    // a 0.5 us en glitch mid-calibration: everything clears, then a whole new search from en's
    // return, with the right timing and code
    @(negedge clk); en = 1'b0; repeat (2) @(posedge clk);
    v = 4.4;
    @(negedge clk); #100 en = 1'b1;
    repeat (25) @(posedge clk);
    #300 en = 1'b0; #1 check_cleared("during a 0.5 us en glitch");
    #500 en = 1'b1;                        // returns 200 ns before a rising edge
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(k == 78, $sformatf("after the en glitch ready came %0d edges after en returned, expected 78", k));
    check(t === code6(4.4), $sformatf("after the en glitch code %0d, expected %0d", t, expected_code(4.4)));
    // a state forced out of sequence returns to idle and a new search follows (en still high)
    @(negedge clk); en = 1'b0; repeat (2) @(posedge clk);
    v = -3.3;
    @(negedge clk); #100 en = 1'b1;
    repeat (20) @(posedge clk);
    #100 force dut.cyc = 4'd13;
    @(posedge clk); #1 release dut.cyc;
    check(dut.state === 3'd0 && ready === 1'b0, "out-of-sequence state did not return to idle");
    @(posedge clk); #1;
    check(t === 6'b100000 && cal === 1'b1 && fol === 1'b1 && rst === 1'b0,
          "no new search from the trial code 100000 after an out-of-sequence state");
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(ready === 1'b1 && t === code6(-3.3), $sformatf("after an out-of-sequence state: code %0d ready %b", t, ready));
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
