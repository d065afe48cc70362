// Self-checking bench of wq_ctrl around a behavioural plant of the trimmed oscillator and its
// detector. Every expected value below was worked out by hand from the plant's numbers, not
// by running the controller's algorithm. Prints "failures = N"; exits non-zero when N > 0.
//
// Plant: stage 1's code judged "too low" when code < flip, with
//   flip = f + (trim2 - trim2_pin) + off   (inv = 0; cmp = 1 for "too low")
//   flip = f + (trim2 - trim2_pin) - off   (inv = 1; the error flips, the offset does not, so
//                                           cmp = 0 for "too low")
// f is the true flip code at stage 2's pin code, off the detector offset in LSB. The flip moves
// one code for one code of stage 2 (phase follows the difference of the two Gm currents).
// The comparator decides 3 ns after clk_cmp rises and holds its output until the next decision.

`timescale 1ns / 1ps

module tb_wq_ctrl #(
  parameter int unsigned SETTLE = 3  // the cycle counts below are written for 3
);
  localparam real TCLK = 40.0;  // 25 MHz

  logic       clk = 1'b0;
  logic       rst_n;               // unknown until asserted: the reset acts on its falling edge
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trim1_pin = 4'd5;
  logic [3:0] trim2_pin = 4'd8;
  logic [3:0] trim1, trim2, code1, code2;
  logic       inv, test_en, clk_cmp, done, sat;

  // GATES: the flow's routed netlist (no parameter; SETTLE = 3 synthesised)
`ifdef GATES
  wq_ctrl dut (
`else
  wq_ctrl #(.SETTLE(SETTLE)) dut (
`endif
    .clk, .rst_n, .start, .cmp, .trim1_pin, .trim2_pin,
    .trim1, .trim2, .inv, .test_en, .clk_cmp, .done, .sat, .code1, .code2
  );

  always #(TCLK / 2) clk = ~clk;

  int failures = 0;

  task automatic fail(string what);
    failures++;
    $display("FAIL at %0t: %s", $realtime, what);
  endtask

  // ---- plant ----
  real   f_pin;       // true flip code at trim2 = trim2_pin
  real   off_lsb;     // detector offset, LSB
  int    decisions;   // clk_cmp pulses in this test
  int    decisions_b; // of which with inv = 1
  string trials;      // "A8.8 A4.8 ...": search (A: inv 0, B: inv 1), trim1 and trim2 in hex

  always @(posedge clk_cmp) begin
    real flip;
    logic [3:0] c1, c2;
    logic inv_at;
    c1     = trim1;
    c2     = trim2;
    inv_at = inv;
    flip   = f_pin + (real'(c2) - real'(trim2_pin)) + (inv_at ? -off_lsb : off_lsb);
    decisions++;
    if (inv_at) decisions_b++;
    trials = {trials, (trials.len() > 0) ? " " : "", inv_at ? "B" : "A",
              $sformatf("%h.%h", c1, c2)};
    if (!test_en) fail("clk_cmp pulse with test_en = 0");
    #3;
    cmp = inv_at ? !(real'(c1) < flip) : (real'(c1) < flip);
  end

  // the code, stage-2 code and inv must be still for SETTLE clock cycles before clk_cmp rises
  realtime t_change = 0;
  always @(trim1 or trim2 or inv) t_change = $realtime;
  always @(posedge clk_cmp) begin
    if ($realtime - t_change < SETTLE * TCLK - 0.001)
      fail($sformatf("clk_cmp rose %0.1f ns after a code change, less than SETTLE cycles",
                     $realtime - t_change));
  end

  // clk_cmp is high for exactly one clock cycle
  realtime t_rise = 0;
  always @(posedge clk_cmp) t_rise = $realtime;
  always @(negedge clk_cmp) begin
    if (rst_n === 1'b1 && $realtime - t_rise != TCLK)
      fail($sformatf("clk_cmp high for %0.1f ns, not one clock cycle", $realtime - t_rise));
  end

  // ---- checks ----
  task automatic check_idle(string name, logic [3:0] p1, logic [3:0] p2);
    if (trim1 !== p1 || trim2 !== p2)
      fail($sformatf("%s: idle trims %0d/%0d, not the pins %0d/%0d", name, trim1, trim2, p1, p2));
    if (test_en !== 1'b0 || inv !== 1'b0 || clk_cmp !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: idle test_en %b inv %b clk_cmp %b done %b, not 0", name,
                     test_en, inv, clk_cmp, done));
  endtask

  // One whole test: start, wait for done, check the result, hold it, drop start, check idle.
  task automatic run_case(string name, real f, real off, logic [3:0] p1, logic [3:0] p2,
                          logic [3:0] exp_code1, logic [3:0] exp_code2, logic exp_sat,
                          int exp_decisions, int exp_decisions_b, int exp_cycles,
                          string exp_trials = "");
    realtime t0;
    int cycles;
    f_pin       = f;
    off_lsb     = off;
    decisions   = 0;
    decisions_b = 0;
    trials      = "";
    @(negedge clk);
    trim1_pin = p1;
    trim2_pin = p2;
    #1 check_idle({name, " (before start)"}, p1, p2);
    @(negedge clk) start = 1'b1;
    @(posedge clk) t0 = $realtime;
    fork
      begin
        wait (done === 1'b1);
      end
      begin
        repeat (200) @(posedge clk);
      end
    join_any
    disable fork;
    cycles = int'(($realtime - t0) / TCLK);
    if (done !== 1'b1) begin
      fail($sformatf("%s: no done within 200 cycles", name));
    end else begin
      if (code1 !== exp_code1 || code2 !== exp_code2 || sat !== exp_sat)
        fail($sformatf("%s: code1 %0d code2 %0d sat %b, expected %0d %0d %b", name,
                       code1, code2, sat, exp_code1, exp_code2, exp_sat));
      if (cycles != exp_cycles)
        fail($sformatf("%s: %0d cycles from start to done, expected %0d", name, cycles,
                       exp_cycles));
      if (decisions != exp_decisions || decisions_b != exp_decisions_b)
        fail($sformatf("%s: %0d decisions (%0d inverted), expected %0d (%0d)", name,
                       decisions, decisions_b, exp_decisions, exp_decisions_b));
      if (exp_trials != "" && trials != exp_trials)
        fail($sformatf("%s: trials \"%s\", expected \"%s\"", name, trials, exp_trials));
      // the result is applied and held while start stays high
      repeat (5) begin
        @(negedge clk);
        if (trim1 !== exp_code1 || trim2 !== exp_code2 || test_en !== 1'b0 || inv !== 1'b0 ||
            clk_cmp !== 1'b0 || done !== 1'b1)
          fail($sformatf("%s: after done trim1 %0d trim2 %0d test_en %b inv %b clk_cmp %b done %b",
                         name, trim1, trim2, test_en, inv, clk_cmp, done));
      end
    end
    $display("case %-34s code1 %2d code2 %2d sat %b  decisions %2d  cycles %2d  %s", name,
             code1, code2, sat, decisions, cycles, trials);
    start = 1'b0;
    repeat (3) @(negedge clk);
    check_idle({name, " (after start fell)"}, p1, p2);
    if (code1 !== exp_code1 || code2 !== exp_code2 || sat !== exp_sat)
      fail($sformatf("%s: result not kept after start fell", name));
  endtask

  initial begin
    $timeformat(-9, 1, " ns", 10);
    f_pin   = 6.3;
    off_lsb = 0.0;
    trials  = "";
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;

    // pass-through when idle, following the pins
    repeat (2) @(negedge clk);
    check_idle("idle", 4'd5, 4'd8);
    trim1_pin = 4'd12;
    trim2_pin = 4'd3;
    #1 check_idle("idle, pins changed", 4'd12, 4'd3);
    trim1_pin = 4'd0;
    trim2_pin = 4'd15;
    #1 check_idle("idle, pins changed again", 4'd0, 4'd15);

    //        name                              f      off   p1  p2  code1 code2 sat dec decB cyc
    run_case("even sum, no offset",             6.3,   0.0,  5,  8,   6,    8,   0,  8,  4, 34,
             "A8.8 A4.8 A6.8 A7.8 B8.8 B4.8 B6.8 B7.8");
    run_case("odd sum, offset +0.4",            6.3,   0.4,  5,  8,   6,    8,   0,  8,  4, 34,
             "A8.8 A4.8 A6.8 A7.8 B8.8 B4.8 B6.8 B5.8");
    run_case("odd sum, offset -0.4",            6.3,  -0.4,  5,  8,   6,    8,   0,  8,  4, 34,
             "A8.8 A4.8 A6.8 A5.8 B8.8 B4.8 B6.8 B7.8");
    run_case("even sum, offset +1.3",           9.6,   1.3,  5,  8,   9,    8,   0,  8,  4, 34,
             "A8.8 Ac.8 Aa.8 Ab.8 B8.8 Bc.8 Ba.8 B9.8");
    run_case("even sum, offset -1.3",           9.6,  -1.3,  5,  8,   9,    8,   0,  8,  4, 34);
    run_case("odd sum, offset +2.2",            4.1,   2.2,  5,  8,   4,    8,   0,  8,  4, 34);
    run_case("flip on an integer code",         6.0,   0.0,  5,  8,   5,    8,   0,  8,  4, 34);
    run_case("zero check in search B, no rail", 3.2,   2.5,  5,  8,   3,    8,   0,  9,  5, 38,
             "A8.8 A4.8 A6.8 A5.8 B8.8 B4.8 B2.8 B1.8 B0.8");
    run_case("flip between 0 and 1",            0.4,   0.0,  5,  8,   0,    8,   0, 10,  5, 42);
    run_case("rail 15, both searches",         17.3,   0.0,  5,  8,  13,    4,   0, 16,  8, 66,
             {"A8.8 Ac.8 Ae.8 Af.8 B8.8 Bc.8 Be.8 Bf.8 ",
              "A8.4 Ac.4 Ae.4 Ad.4 B8.4 Bc.4 Be.4 Bd.4"});
    run_case("rail 15, search A only",         14.8,   0.6,  5,  8,  11,    4,   0, 16,  8, 66);
    run_case("rail 0, both searches",          -2.5,   0.0,  5,  8,   1,   12,   0, 18,  9, 74,
             {"A8.8 A4.8 A2.8 A1.8 A0.8 B8.8 B4.8 B2.8 B1.8 B0.8 ",
              "A8.c A4.c A2.c A1.c B8.c B4.c B2.c B1.c"});
    run_case("rail 0, search A only",           0.3,  -0.5,  5,  8,   4,   12,   0, 18,  9, 74);
    run_case("rail 15, stage 2 clamped at 0",  16.5,   0.0,  5,  2,  14,    0,   0, 16,  8, 66);
    run_case("rail 15, clamped, still on rail",18.0,   0.0,  5,  2,  15,    0,   1, 16,  8, 66);
    run_case("rail 15 after the full move",    22.0,   0.0,  5,  8,  15,    4,   1, 16,  8, 66);
    run_case("rail 0, stage 2 clamped at 15",  -0.2,   0.0,  5, 13,   1,   15,   0, 18,  9, 74);
    run_case("rail 0, clamped, still on rail", -3.0,   0.0,  5, 14,   0,   15,   1, 20, 10, 82);
    run_case("opposite rails",                  7.5,   9.0,  5,  8,   8,    8,   1,  9,  5, 38,
             "A8.8 Ac.8 Ae.8 Af.8 B8.8 B4.8 B2.8 B1.8 B0.8");

    // start falling in the middle of a search returns to idle at once; a new test runs whole
    f_pin   = 6.3;
    off_lsb = 0.0;
    @(negedge clk) start = 1'b1;
    repeat (20) @(negedge clk);
    if (test_en !== 1'b1) fail("abort: test_en not 1 during the search");
    start = 1'b0;
    repeat (3) @(negedge clk);
    check_idle("abort", 4'd5, 4'd8);
    run_case("after an abort",                  6.3,   0.0,  5,  8,   6,    8,   0,  8,  4, 34);

    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "wq_ctrl bench: %0d failures", failures);
    $finish;
  end

endmodule
