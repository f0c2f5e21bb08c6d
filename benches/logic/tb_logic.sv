// Logic bench: the trim search around the channel model, one offset a run, with a reset test.
`timescale 1ns / 1ps

module tb_logic;
  logic clk = 1'b0, en;   // en undefined until power-up drives it low
  logic clear = 1'b0;     // power-on clear, rising with the supply as the analog top's
  initial #1 clear = 1'b1;  // after time 0, so that the flops see its edge
  real iin = 0.0;
  real out;
  logic ready;
  logic [5:0] code;
  integer failures = 0, checks = 0;

  astartrim_model dut (.clk(clk), .en(en), .clear(clear), .rng(1'b0), .iin(iin), .out(out), .ready(ready),
                       .code(code));  // range 0

  always #500 clk = ~clk;  // 1 MHz

  // TIMING
  // bit slot and ready edge from the search's own localparams (set at time 0)
  integer SLOT, LAST_PRESET, RESET_CYCLE, FINAL, READY;
  localparam integer FIRST = 3;  // two synchroniser edges, then slot 0

  // the run's offset and the model's step, as given to the model
  real vos_mv = 0.0, lsb_mv = 0.5, cal_shift_lsb = 0.5, vref_v = 0.35;
  real residual;

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) begin
      failures = failures + 1;
      $display("FAIL at %0t: %s", $realtime, what);
    end
  endtask

  // EXPECTED CODE
  // The kept code is the last whose offset, with the cal unit's half step, stays positive.
  function automatic integer expected_code;
    real x;
    integer c;
    x = 32.0 + vos_mv / lsb_mv + cal_shift_lsb;
    c = $rtoi(x);
    if ($itor(c) < x) c = c + 1;
    c = c - 1;
    if (x <= 0.0) c = 0;
    if (c > 63) c = 63;
    return c;
  endfunction

  // RESET
  // Every output of the search and the channel defined, and at its value with en low.
  task automatic check_reset(input string when);
    logic [10:0] outputs;
    integer i;
    outputs = {code, dut.cal, dut.fol, dut.rst, dut.lclk, ready};
    for (i = 0; i < 11; i = i + 1)
      check(outputs[i] === 1'b0 || outputs[i] === 1'b1,
            $sformatf("%s: output bit %0d of {code cal fol rst lclk ready} = %b, unknown", when, i,
                      outputs[i]));
    check(outputs === 11'b100000_0000_0,
          $sformatf("%s: code=%b cal=%b fol=%b rst=%b lclk=%b ready=%b, expected 100000 and all 0",
                    when, code, dut.cal, dut.fol, dut.rst, dut.lclk, ready));
    check(out == out && out > 0.0 && out < 1.2, $sformatf("%s: out = %f V", when, out));
  endtask

  // SEQUENCE
  // Switches after the k-th rising edge counted from en.
  task automatic check_edge(input integer k);
    integer cy;
    logic ecal, efol, erst, erdy;
    ecal = 0; efol = 0; erst = 0; erdy = 0;
    if (k >= FIRST && k < FINAL) begin
      cy = (k - FIRST) % SLOT;
      ecal = 1;
      efol = (cy <= LAST_PRESET);
      erst = (cy == RESET_CYCLE);
      if (cy == 0)
        check(code[5 - (k - FIRST) / SLOT] === 1'b1,
              $sformatf("edge %0d: trial bit %0d not set", k, 5 - (k - FIRST) / SLOT));
    end else if (k == FINAL) begin
      ecal = 1; efol = 1;
    end else if (k >= READY) begin
      erdy = 1;
    end
    check(dut.cal === ecal && dut.fol === efol && dut.rst === erst && ready === erdy,
          $sformatf("edge %0d: cal fol rst ready = %b%b%b%b, expected %b%b%b%b", k, dut.cal,
                    dut.fol, dut.rst, ready, ecal, efol, erst, erdy));
  endtask

  integer k, strobes = 0, strobes0, ready_edge, idle_edge;
  bit cleared;
  real sum;
  always @(posedge dut.lclk) strobes = strobes + 1;

  // GATED CLOCK
  // Edges of the search's flop clock, and the count when ready rises.
  integer gated_rises = 0, gated_falls = 0, rises_at_ready = 0, falls_at_ready = 0;
  always @(posedge dut.search.gated_clock) gated_rises = gated_rises + 1;
  always @(negedge dut.search.gated_clock) gated_falls = gated_falls + 1;
  always @(posedge ready) begin
    rises_at_ready = gated_rises;
    falls_at_ready = gated_falls;
  end

  // After ready no rising edge, and only the falling edge that ends ready's own high half.
  task automatic check_gate_closed(input string when);
    check(gated_rises == rises_at_ready && gated_falls == falls_at_ready + 1,
          $sformatf("%s: %0d rising and %0d falling edges of the gated clock after ready, expected 0 and 1",
                    when, gated_rises - rises_at_ready, gated_falls - falls_at_ready));
  endtask

  // POWER-UP INTO AN ODD STATE
  // With en high, every flop of the search and the gate's latch take the values of one case while
  // clk is low. Without an en pulse the search must reach idle at the first edge and run a whole
  // search; with one it must clear at once and search from en's return.
  integer odd_case = -1;
  string odd_name;
  task automatic deposit(input integer n);
    logic [2:0] s, b;
    logic [4:0] c;
    logic r;
    logic [2:0] switches;
    case (n)
      0: begin odd_name = "wait, cycle 25"; s = 3'd5; c = 5'd25; b = 3'd2; r = 1'b0; switches = 3'b000; end
      1: begin odd_name = "unused state 6"; s = 3'd6; c = 5'd15; b = 3'd7; r = 1'b1; switches = 3'b101; end
      2: begin odd_name = "unused state 7"; s = 3'd7; c = 5'd0; b = 3'd0; r = 1'b1; switches = 3'b000; end
      3: begin odd_name = "done, ready low"; s = 3'd4; c = 5'd7; b = 3'd0; r = 1'b0; switches = 3'b000; end
      4: begin odd_name = "done, ready high, cal on"; s = 3'd4; c = 5'd7; b = 3'd0; r = 1'b1; switches = 3'b100; end
      5: begin odd_name = "done, ready high, fol on"; s = 3'd4; c = 5'd7; b = 3'd0; r = 1'b1; switches = 3'b010; end
      6: begin odd_name = "bit slot, cycle 14"; s = 3'd1; c = 5'd14; b = 3'd3; r = 1'b0; switches = 3'b110; end
      7: begin odd_name = "bit slot, bit 6"; s = 3'd1; c = 5'd4; b = 3'd6; r = 1'b0; switches = 3'b100; end
      default: begin odd_name = "settle, cycle 9"; s = 3'd3; c = 5'd9; b = 3'd0; r = 1'b1; switches = 3'b000; end
    endcase
    dut.search.state = s;
    dut.search.cyc = c;
    dut.search.bit_i = b;
    dut.search.ready = r;
    {dut.search.cal, dut.search.fol, dut.search.rst} = switches;
    dut.search.t = 6'b010110;
    dut.search.en_s1 = 1'b1;
    dut.search.en_s2 = 1'b1;
    dut.search.strobe = n[0];
    dut.search.clock_open = 1'b0;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    SLOT = dut.search.STROBE_CYCLE + 1;
    LAST_PRESET = dut.search.LAST_PRESET;
    RESET_CYCLE = dut.search.RESET_CYCLE;
    FINAL = FIRST + 6 * SLOT;  // final preset
    READY = FINAL + 1 + 8;     // eight cycles of settling
    void'($value$plusargs("vos_mv=%f", vos_mv));
    void'($value$plusargs("lsb_mv=%f", lsb_mv));
    void'($value$plusargs("cal_shift_lsb=%f", cal_shift_lsb));
    void'($value$plusargs("vref_v=%f", vref_v));
    void'($value$plusargs("odd_case=%d", odd_case));
    check(odd_case >= 0 && odd_case <= 8, $sformatf("odd_case %0d: not given or outside 0 to 8", odd_case));

    // RUN
    // reset: the power-on clear with en undefined, then en low, no clock edge needed
    #50 check_reset("power-on clear, en undefined");
    #50 en = 1'b0;
    #1 check_reset("en low at power-up");
    #300 clear = 1'b0;
    #1 check_reset("power-on clear released, en low");
    repeat (3) @(posedge clk);
    #1 check_reset("en held low, clock running");

    // one search, edge by edge
    strobes0 = strobes;
    ready_edge = 0;
    @(negedge clk); #100 en = 1'b1;
    for (k = 1; k <= READY + 5; k = k + 1) begin
      @(posedge clk); #1;
      check_edge(k);
      if (ready === 1'b1 && ready_edge == 0) ready_edge = k;
    end
    check(ready_edge == READY, $sformatf("ready %0d edges after en, expected %0d", ready_edge, READY));
    check(strobes - strobes0 == 6, $sformatf("%0d strobes, expected 6", strobes - strobes0));
    check(code === expected_code(), $sformatf("vos %0.3f mV: code %0d, expected %0d", vos_mv,
                                              code, expected_code()));

    // closed loop after ready: the residual offset stays inside half a step for offsets in range
    repeat (8) @(posedge clk);
    sum = 0.0;
    for (k = 0; k < 100; k = k + 1) begin
      #50 sum = sum + out;
    end
    residual = sum / 100.0 - vref_v;
    if (expected_code() > 0 && expected_code() < 63)
      check(residual < 0.6e-3 * lsb_mv && residual > -0.6e-3 * lsb_mv,
            $sformatf("vos %0.3f mV: out - vref = %0.3f mV after ready", vos_mv, 1e3 * residual));
    check(strobes - strobes0 == 6, "lclk pulsed after ready");

    // en low mid-search: cleared at once, then a whole new search from the same offset
    @(negedge clk); #1 check_gate_closed("first search");
    en = 1'b0;
    #1 check_reset("en falls after ready");
    repeat (2) @(posedge clk);
    @(negedge clk); #100 en = 1'b1;
    repeat (FIRST + 2 * SLOT + 4) @(posedge clk);
    #200 en = 1'b0;
    #1 check_reset("en low mid-search");
    repeat (4) @(posedge clk);
    #1 check_reset("en held low after mid-search");
    @(negedge clk); #100 en = 1'b1;
    k = 0;
    while (ready !== 1'b1 && k < 2 * READY) begin
      @(posedge clk); #1 k = k + 1;
    end
    check(k == READY, $sformatf("restart: ready %0d edges after en, expected %0d", k, READY));
    check(code === expected_code(), $sformatf("restart: code %0d, expected %0d", code, expected_code()));
    repeat (10) @(posedge clk);
    @(negedge clk); #1 check_gate_closed("restart");

    // odd state at power-up, en high, no pulse: idle at the first edge, ready 77 edges on
    #99 en = 1'b1;
    deposit(odd_case);
    k = 0;
    idle_edge = 0;
    cleared = 1'b0;
    while (!(ready === 1'b1 && cleared) && k < 2 * READY) begin
      @(posedge clk); #1 k = k + 1;
      if (idle_edge == 0 && dut.search.state === 3'd0) idle_edge = k;
      if (idle_edge > 0 && ready === 1'b0) cleared = 1'b1;
    end
    check(idle_edge == 1, $sformatf("%s: idle at edge %0d after the deposit, expected the first", odd_name, idle_edge));
    check(k == READY - 1, $sformatf("%s: ready %0d edges after the deposit, expected %0d", odd_name, k, READY - 1));
    check(code === expected_code() && dut.cal === 1'b0 && dut.fol === 1'b0 && dut.rst === 1'b0,
          $sformatf("%s: code %0d cal fol rst %b%b%b, expected %0d and 000", odd_name, code, dut.cal,
                    dut.fol, dut.rst, expected_code()));
    repeat (10) @(posedge clk);
    @(negedge clk); #1 check_gate_closed(odd_name);

    // the same odd state, then an en pulse of two cycles: cleared at once, a whole search
    #99 deposit(odd_case);
    @(negedge clk); #100 en = 1'b0;
    #1 check_reset($sformatf("%s, en pulse", odd_name));
    repeat (2) @(posedge clk);
    @(negedge clk); #100 en = 1'b1;
    k = 0;
    while (ready !== 1'b1 && k < 2 * READY) begin
      @(posedge clk); #1 k = k + 1;
    end
    check(k == READY, $sformatf("%s, en pulse: ready %0d edges after en, expected %0d", odd_name, k, READY));
    check(code === expected_code(), $sformatf("%s, en pulse: code %0d, expected %0d", odd_name, code,
                                              expected_code()));
    repeat (10) @(posedge clk);
    @(negedge clk); #1 check_gate_closed($sformatf("%s, en pulse", odd_name));

    $display("offset %0.3f mV: code %0d, expected %0d", vos_mv, code, expected_code());
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
