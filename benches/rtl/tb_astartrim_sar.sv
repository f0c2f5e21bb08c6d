// RTL bench of the trim search, with a comparator stand-in that answers as the channel would.
`timescale 1ns / 1ps

module tb_astartrim_sar;
  logic clk = 1'b0, en, cmp = 1'b0;
  logic clear = 1'b0;        // the analog top's power-on clear
  logic cal, fol, rst, lclk, ready;
  logic [5:0] t;
  integer failures = 0, checks = 0;
  real v;                    // residual offset, in steps, seen by the comparator stand-in
  integer lclk_pulses = 0;   // rising edges of lclk
  real lclk_rise_t, lclk_high_ns;

  astartrim_sar dut (.clk(clk), .en(en), .cmp(cmp), .clear(clear), .cal(cal), .fol(fol), .rst(rst),
                     .lclk(lclk), .t(t), .ready(ready));

  always #500 clk = ~clk;    // 1 MHz

  localparam logic [2:0] S_IDLE = 3'd0, S_BIT = 3'd1, S_SETTLE = 3'd3, S_DONE = 3'd4;

  // COMPARATOR STAND-IN
  // It answers at the strobe (lclk rise), as the latch does, and holds between.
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

  // GATED CLOCK
  // Edges of the flops' clock, the count at ready's rise, and every high half whole.
  integer gated_rises = 0, gated_falls = 0, rises_at_ready = 0, falls_at_ready = 0;
  integer runts = 0;
  real gated_rise_t = 0.0;
  bit watch_width = 1'b0;    // off while flops are deposited
  always @(posedge dut.gated_clock) begin
    gated_rises = gated_rises + 1;
    gated_rise_t = $realtime;
  end
  always @(negedge dut.gated_clock) begin
    gated_falls = gated_falls + 1;
    if (watch_width && ($realtime - gated_rise_t < 499.0 || $realtime - gated_rise_t > 501.0)) begin
      runts = runts + 1;
      $display("gated clock high for %0.1f ns at %0t ns", $realtime - gated_rise_t, $time);
    end
  end
  always @(posedge ready) begin
    rises_at_ready = gated_rises;
    falls_at_ready = gated_falls;
  end

  // Edges while en is low and the clear released, leaving out the fall that ends a high half begun
  // before en fell.
  integer gated_edges_en_low = 0;
  real en_fall_t = 0.0;
  always @(negedge en) en_fall_t = $realtime;
  always @(posedge dut.gated_clock) begin
    if (en === 1'b0 && clear === 1'b0) begin
      gated_edges_en_low = gated_edges_en_low + 1;
      $display("gated clock rose at %0t ns with en low", $time);
    end
  end
  always @(negedge dut.gated_clock) begin
    if (en === 1'b0 && clear === 1'b0 && gated_rise_t > en_fall_t)
      gated_edges_en_low = gated_edges_en_low + 1;
  end

  // After ready no rising edge, and only the falling edge that ends ready's own high half.
  integer searches_closed = 0, rises_after_ready = 0;
  task automatic check_gate_closed(input string when);
    searches_closed = searches_closed + 1;
    rises_after_ready = rises_after_ready + gated_rises - rises_at_ready;
    check(gated_rises == rises_at_ready && gated_falls == falls_at_ready + 1,
          $sformatf("%s: %0d rising and %0d falling edges of the gated clock after ready, expected 0 and 1",
                    when, gated_rises - rises_at_ready, gated_falls - falls_at_ready));
  endtask

  // Drops en a half cycle before a rising edge, once the gate's count after ready is checked.
  task automatic drop_en(input string when);
    @(negedge clk); #1;
    if (ready === 1'b1) check_gate_closed(when);
    en = 1'b0;
  endtask

  // EXPECTED CODE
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

  // SEQUENCE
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

  // SEARCH AFTER THE CLEAR WITH EN HIGH
  // Called at the clear's fall: a whole search with its edges counted from that fall, as from en.
  task automatic tied_search(input string what, input real off);
    integer k;
    v = off;
    for (k = 1; k <= 78; k = k + 1) begin
      @(posedge clk); #1 check_cycle(k);
    end
    check(ready === 1'b1 && t === code6(off) && cal === 0 && fol === 0 && rst === 0,
          $sformatf("%s: code %0d ready %b, expected %0d at edge 78", what, t, ready, expected_code(off)));
  endtask

  // RESET
  task automatic check_cleared(input string when);
    check(t === 6'b100000 && cal === 0 && fol === 0 && rst === 0 && lclk === 0 && ready === 0,
          $sformatf("%s: outputs t=%b cal=%b fol=%b rst=%b lclk=%b ready=%b, expected cleared", when,
                    t, cal, fol, rst, lclk, ready));
  endtask

  // POWER-UP INTO AN ODD STATE
  // Every flop and the gate's latch take the given values with en high, while clk is low. Without
  // an en pulse the search must pass through idle and run a whole search with the right code;
  // with one (two cycles low) it must clear at once and search from en's return.
  task automatic odd_state(input string what, input logic [2:0] s, input logic [4:0] c,
                           input logic [2:0] b, input logic r, input logic [2:0] switches,
                           input logic strobe, input bit pulse, input real off);
    integer k, idle_edge;
    bit cleared;
    v = off;
    @(negedge clk); #100 en = 1'b1;
    #1 watch_width = 1'b0;     // after en's rise has reached the gate's latch
    dut.state = s;
    dut.cyc = c;
    dut.bit_i = b;
    dut.ready = r;
    {dut.cal, dut.fol, dut.rst} = switches;
    dut.t = 6'b010110;
    dut.en_s1 = 1'b1;
    dut.en_s2 = 1'b1;
    dut.strobe = strobe;
    dut.clock_open = 1'b0;
    @(posedge clk); #1 watch_width = 1'b1;
    if (pulse) begin
      @(negedge clk); #100 en = 1'b0;
      #1 check_cleared($sformatf("%s, en pulse", what));
      repeat (2) @(posedge clk);
      @(negedge clk); #100 en = 1'b1;
      k = 0;
      while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
      check(k == 78, $sformatf("%s, en pulse: ready %0d edges after en returned, expected 78", what, k));
    end else begin
      k = 0;
      idle_edge = 0;
      cleared = 1'b0;
      while (!(ready === 1'b1 && cleared) && k < 200) begin
        @(posedge clk); #1 k = k + 1;
        if (idle_edge == 0 && dut.state === S_IDLE) idle_edge = k;
        if (idle_edge > 0 && ready === 1'b0) cleared = 1'b1;
      end
      check(idle_edge == 1,
            $sformatf("%s: idle at edge %0d after the deposit, expected the first", what, idle_edge));
      check(k == 77, $sformatf("%s: ready %0d edges after the deposit, expected 77", what, k));
    end
    check(ready === 1'b1 && t === code6(off) && cal === 0 && fol === 0 && rst === 0,
          $sformatf("%s%s: code %0d ready %b cal fol rst %b%b%b, expected %0d ready 1 and switches off",
                    what, pulse ? ", en pulse" : "", t, ready, cal, fol, rst, expected_code(off)));
    repeat (10) @(posedge clk);
    drop_en($sformatf("%s%s", what, pulse ? ", en pulse" : ""));
    repeat (2) @(posedge clk);
  endtask

  real offs[$] = '{0.0, 0.01, -0.01, 0.5, -0.5, 0.99, 1.0, -1.0, 2.7, -2.7, 7.3, -15.5, 16.2,
                   31.0, 31.2, -31.5, -32.0, -32.2, 40.0, -40.0, 13.0, -13.0, 5.49};
  integer i, k, rises0, falls0, p;

  initial begin
    // POWER-UP INTO THE DONE STATE, EN TIED HIGH
    // The flops come up as a finished search (ready high, switches off, a random code), which
    // closes the gate: only the power-on clear brings idle, then a whole search from its release.
    v = -12.7;
    en = 1'b1;
    dut.state = S_DONE; dut.cyc = 5'd7; dut.bit_i = 3'd0; dut.ready = 1'b1;
    {dut.cal, dut.fol, dut.rst} = 3'b000; dut.t = 6'b010110;
    dut.en_s1 = 1'b1; dut.en_s2 = 1'b1; dut.strobe = 1'b0; dut.clock_open = 1'b0;
    rises0 = gated_rises;
    repeat (3) @(posedge clk);
    #1 check(gated_rises == rises0 && ready === 1'b1 && t === 6'b010110,
             $sformatf("power-up into the done state, before the clear: %0d gated edges, code %b ready %b, expected held",
                       gated_rises - rises0, t, ready));
    @(negedge clk); #100 clear = 1'b1;
    #1 check_cleared("power-up into the done state, clear high");
    check(dut.state === S_IDLE && dut.en_s1 === 1'b0 && dut.en_s2 === 1'b0,
          "power-up into the done state, clear high: state or synchroniser not cleared");
    repeat (2) @(posedge clk);
    #1 check_cleared("power-up into the done state, clear held high");
    @(negedge clk); #100 clear = 1'b0;
    tied_search("power-up into the done state, after the clear", -12.7);

    // a clear mid-search, en high: cleared at once, then a whole search from its release
    en = 1'b0;
    repeat (2) @(posedge clk);
    v = 3.6;
    @(negedge clk); #100 en = 1'b1;
    repeat (40) @(posedge clk);
    #200 clear = 1'b1;
    #1 check_cleared("clear mid-search");
    @(negedge clk); #100 clear = 1'b0;
    tied_search("after a clear mid-search", 3.6);
    repeat (5) @(posedge clk);

    // en rising while the clear is still high, as with en tied to the supply: the search runs
    // from the clear's fall
    drop_en("after a clear mid-search");
    #1 clear = 1'b1;
    repeat (2) @(posedge clk);
    v = -5.2;
    @(negedge clk); #100 en = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk); #100 clear = 1'b0;
    tied_search("en high before the clear fell", -5.2);

    // an en glitch after a search started by the clear: en's return starts a whole search
    repeat (3) @(posedge clk);
    @(negedge clk); #100 en = 1'b0; #1 check_cleared("en glitch after a search started by the clear");
    #200 en = 1'b1;
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(k == 78 && t === code6(-5.2),
          $sformatf("en glitch after a search started by the clear: ready at edge %0d, code %0d, expected 78 and %0d",
                    k, t, expected_code(-5.2)));
    repeat (5) @(posedge clk);

    // the clear with en low throughout, en rising later: a search from en
    drop_en("en glitch after a search started by the clear");
    #1 clear = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk); #100 clear = 1'b0;
    repeat (3) @(posedge clk);
    search(-5.2, 1'b1);

    // POWER-UP
    // en driven low clears every flop
    drop_en("clear, en low, then en");
    #1 check_cleared("en low at power-up");
    repeat (3) @(posedge clk);
    check_cleared("en held low");
    watch_width = 1'b1;

    // SEARCHES
    // sequence and code, cycle by cycle, then the set of offsets
    search(2.7, 1'b1);
    foreach (offs[i]) begin
      drop_en($sformatf("v=%0.3f", i == 0 ? 2.7 : offs[i - 1]));
      #1 check_cleared("en falls after ready");
      repeat (2) @(posedge clk);
      search(offs[i], (i % 5) == 0);
    end

    // the gate closed: no edge over a long wait, then en low opens it within half a cycle
    rises0 = gated_rises;
    falls0 = gated_falls;
    repeat (200) @(posedge clk);
    check(gated_rises == rises0 && gated_falls == falls0 && ready === 1'b1 && t === code6(5.49),
          $sformatf("200 cycles after ready: %0d gated edges, code %0d ready %b", gated_rises - rises0
                    + gated_falls - falls0, t, ready));
    drop_en("200 cycles after ready");
    #1 check_cleared("en falls 200 cycles after ready");
    repeat (3) @(posedge clk); #1;
    check(gated_rises == rises0 && gated_falls == falls0, "en low in idle: the gate opened");

    // EN CASES
    // en low mid-search: cleared at once, without a clock edge
    repeat (2) @(posedge clk);
    v = -9.0;
    @(negedge clk); #100 en = 1'b1;
    repeat (30) @(posedge clk);
    #200 en = 1'b0; #1 check_cleared("en low mid-search (asynchronous)");
    repeat (5) @(posedge clk); check_cleared("en held low after mid-search");
    // restart after en fell mid-search: a whole new search
    search(-9.0, 1'b1);
    // a 0.5 us en glitch mid-calibration: everything clears, then a whole new search from en's
    // return, with the right timing and code
    drop_en("v=-9.000");
    repeat (2) @(posedge clk);
    v = 4.4;
    @(negedge clk); #100 en = 1'b1;
    repeat (25) @(posedge clk);
    #300 en = 1'b0; #1 check_cleared("during a 0.5 us en glitch");
    #500 en = 1'b1;                        // returns 200 ns before a rising edge
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(k == 78, $sformatf("after the en glitch ready came %0d edges after en returned, expected 78", k));
    check(t === code6(4.4), $sformatf("after the en glitch code %0d, expected %0d", t, expected_code(4.4)));
    // a 0.2 us en glitch after ready, inside the clock's low half
    repeat (3) @(posedge clk);
    @(negedge clk); #100 en = 1'b0; #1 check_cleared("during a 0.2 us en glitch after ready");
    #200 en = 1'b1;
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(k == 78, $sformatf("after the en glitch after ready: ready %0d edges after en, expected 78", k));
    check(t === code6(4.4), $sformatf("after the en glitch after ready: code %0d, expected %0d", t, expected_code(4.4)));
    // a state forced out of sequence returns to idle and a new search follows (en still high)
    drop_en("v=4.400");
    repeat (2) @(posedge clk);
    v = -3.3;
    @(negedge clk); #100 en = 1'b1;
    repeat (20) @(posedge clk);
    #100 force dut.cyc = 5'd13;
    @(posedge clk); #1 release dut.cyc;
    check(dut.state === S_IDLE && ready === 1'b0, "out-of-sequence state did not return to idle");
    @(posedge clk); #1;
    check(t === 6'b100000 && cal === 1'b1 && fol === 1'b1 && rst === 1'b0,
          "no new search from the trial code 100000 after an out-of-sequence state");
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(ready === 1'b1 && t === code6(-3.3), $sformatf("after an out-of-sequence state: code %0d ready %b", t, ready));
    repeat (5) @(posedge clk);
    drop_en("v=-3.300");
    repeat (2) @(posedge clk);

    // POWER-UP INTO ODD STATES, en high
    for (p = 0; p < 2; p = p + 1) begin
      odd_state("unused state 5, cycle 25", 3'd5, 5'd25, 3'd2, 1'b0, 3'b000, 1'b0, p, 6.2);
      odd_state("unused state 5, cycle 3", 3'd5, 5'd3, 3'd2, 1'b0, 3'b000, 1'b0, p, 6.9);
      odd_state("unused state 6", 3'd6, 4'd15, 3'd7, 1'b1, 3'b101, 1'b1, p, -6.2);
      odd_state("unused state 7", 3'd7, 4'd0, 3'd0, 1'b1, 3'b000, 1'b0, p, 21.4);
      odd_state("done, ready low", S_DONE, 4'd7, 3'd0, 1'b0, 3'b000, 1'b0, p, -17.8);
      odd_state("done, ready high, cal on", S_DONE, 4'd7, 3'd0, 1'b1, 3'b100, 1'b0, p, 0.3);
      odd_state("done, ready high, rst on", S_DONE, 4'd7, 3'd0, 1'b1, 3'b001, 1'b0, p, -0.3);
      odd_state("bit slot, cycle 14", S_BIT, 5'd14, 3'd3, 1'b0, 3'b110, 1'b1, p, 11.1);
      odd_state("bit slot, bit 6", S_BIT, 4'd4, 3'd6, 1'b0, 3'b100, 1'b0, p, -27.6);
      odd_state("settle, cycle 9", S_SETTLE, 4'd9, 3'd0, 1'b1, 3'b000, 1'b0, p, 2.5);
    end

    // A done state with ready high and the switches off cannot be told from a finished search:
    // the gate stays closed and the code stays as found until en falls.
    v = 9.5;
    @(negedge clk); #100 en = 1'b1;
    watch_width = 1'b0;
    dut.state = S_DONE; dut.cyc = 5'd7; dut.bit_i = 3'd0; dut.ready = 1'b1;
    {dut.cal, dut.fol, dut.rst} = 3'b000; dut.t = 6'b010110;
    dut.en_s1 = 1'b1; dut.en_s2 = 1'b1; dut.strobe = 1'b0; dut.clock_open = 1'b1;
    @(posedge clk); #1 watch_width = 1'b1;
    rises0 = gated_rises;
    falls0 = gated_falls;
    repeat (100) @(posedge clk);
    check(gated_rises == rises0 && gated_falls == falls0 && t === 6'b010110 && ready === 1'b1,
          $sformatf("power-up into a whole done state: %0d rising edges, code %b ready %b, expected held",
                    gated_rises - rises0, t, ready));
    @(negedge clk); #100 en = 1'b0;
    #1 check_cleared("power-up into a whole done state, en pulse");
    repeat (2) @(posedge clk);
    @(negedge clk); #100 en = 1'b1;
    k = 0;
    while (ready !== 1'b1 && k < 200) begin @(posedge clk); #1 k = k + 1; end
    check(k == 78 && t === code6(9.5),
          $sformatf("power-up into a whole done state, after en: ready at edge %0d, code %0d, expected 78 and %0d",
                    k, t, expected_code(9.5)));
    repeat (10) @(posedge clk);
    drop_en("whole done state");

    check(runts == 0, $sformatf("%0d high halves of the gated clock cut short or stretched", runts));
    $display("searches = %0d", searches_closed);
    $display("gated_rises_after_ready = %0d", rises_after_ready);
    $display("gated_edges_en_low = %0d", gated_edges_en_low);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
