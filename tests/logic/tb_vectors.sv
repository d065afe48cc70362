// Self-checking bench of wq_ctrl on the model's vectors (tests/cases/ctrl_vectors.txt, written
// by model/vectors.py from model/search.py). Each case lists the comparator's decisions in
// order; the bench drives cmp from them, checks the trial (trim1, trim2, inv) at each clk_cmp
// edge, and after done the final code1, code2, sat, the trims applied and the cycle count.
// Prints "failures = N" (failed checks, each also printed as "FAIL at"); exits non-zero when
// N > 0, when the file can't be read or parsed, or when it holds no case.
// +vectors=PATH reads another file.

`timescale 1ns / 1ps

module tb_vectors #(
  parameter int unsigned SETTLE = 3
);
  localparam real TCLK      = 40.0;  // 25 MHz
  localparam int  MAX_CASES = 512;
  localparam int  MAX_DEC   = 8192;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic [3:0] trim1_pin = 4'd0;
  logic [3:0] trim2_pin = 4'd0;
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

  // ---- the vectors ----
  string names[MAX_CASES];
  int    c_pin1[MAX_CASES], c_pin2[MAX_CASES], c_ndec[MAX_CASES], c_first[MAX_CASES];
  int    c_code1[MAX_CASES], c_code2[MAX_CASES], c_sat[MAX_CASES];
  int    d_trial[MAX_DEC], d_code2[MAX_DEC], d_inv[MAX_DEC], d_cmp[MAX_DEC];
  int    n_cases = 0;
  int    n_dec = 0;

  // Reads the file; returns 0 when it is whole (every line parsed, counts agree, "end" seen).
  function automatic int read_vectors(string path);
    int    fd, r, lineno, a, b, c, d, e, f, g;
    string line, name;
    bit    seen_end = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      $display("FAIL at 0: can't open %s", path);
      return 1;
    end
    lineno = 0;
    while (!$feof(fd)) begin
      line = "";
      r = $fgets(line, fd);
      if (r == 0) break;
      lineno++;
      if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
      if (seen_end) begin
        $display("FAIL at 0: %s:%0d: text after end", path, lineno);
        return 1;
      end
      if (line.len() >= 3 && line.substr(0, 2) == "end") begin
        seen_end = 1;
      end else if (line.len() >= 5 && line.substr(0, 4) == "case ") begin
        r = $sscanf(line, "case %s %d %d %d %d %d %d", name, a, b, c, d, e, f);
        if (r != 7 || n_cases >= MAX_CASES || c < 1 || a < 0 || a > 15 || b < 0 || b > 15 ||
            d < 0 || d > 15 || e < 0 || e > 15 || f < 0 || f > 1) begin
          $display("FAIL at 0: %s:%0d: bad case line: %s", path, lineno, line);
          return 1;
        end
        if (n_cases > 0 && n_dec - c_first[n_cases - 1] != c_ndec[n_cases - 1]) begin
          $display("FAIL at 0: %s:%0d: case %s lists %0d decisions, not %0d", path, lineno,
                   names[n_cases - 1], n_dec - c_first[n_cases - 1], c_ndec[n_cases - 1]);
          return 1;
        end
        names[n_cases]   = name;
        c_pin1[n_cases]  = a;
        c_pin2[n_cases]  = b;
        c_ndec[n_cases]  = c;
        c_code1[n_cases] = d;
        c_code2[n_cases] = e;
        c_sat[n_cases]   = f;
        c_first[n_cases] = n_dec;
        n_cases++;
      end else if (line.len() >= 2 && line.substr(0, 1) == "d ") begin
        r = $sscanf(line, "d %d %d %d %d", a, b, c, d);
        if (r != 4 || n_cases == 0 || n_dec >= MAX_DEC || a < 0 || a > 15 || b < 0 || b > 15 ||
            c < 0 || c > 1 || d < 0 || d > 1) begin
          $display("FAIL at 0: %s:%0d: bad decision line: %s", path, lineno, line);
          return 1;
        end
        d_trial[n_dec] = a;
        d_code2[n_dec] = b;
        d_inv[n_dec]   = c;
        d_cmp[n_dec]   = d;
        n_dec++;
      end else begin
        $display("FAIL at 0: %s:%0d: unparsed line: %s", path, lineno, line);
        return 1;
      end
    end
    $fclose(fd);
    if (!seen_end) begin
      $display("FAIL at 0: %s: no end line (file cut short)", path);
      return 1;
    end
    if (n_cases == 0) begin
      $display("FAIL at 0: %s: no case", path);
      return 1;
    end
    if (n_dec - c_first[n_cases - 1] != c_ndec[n_cases - 1]) begin
      $display("FAIL at 0: %s: last case lists %0d decisions, not %0d", path,
               n_dec - c_first[n_cases - 1], c_ndec[n_cases - 1]);
      return 1;
    end
    return 0;
  endfunction

  // ---- the comparator: the listed decisions of the case under test ----
  int cur = -1;   // case under test, -1 between cases
  int seen = 0;   // clk_cmp pulses in this case

  always @(posedge clk_cmp) begin
    logic bit_out;
    int   k;
    bit_out = 1'b0;
    if (cur < 0) begin
      fail("clk_cmp pulse outside a case");
    end else if (seen >= c_ndec[cur]) begin
      fail($sformatf("%s: decision %0d beyond the %0d listed (trim1 %0d trim2 %0d inv %b)",
                     names[cur], seen + 1, c_ndec[cur], trim1, trim2, inv));
    end else begin
      k = c_first[cur] + seen;
      if (trim1 !== 4'(d_trial[k]) || trim2 !== 4'(d_code2[k]) || inv !== 1'(d_inv[k]))
        fail($sformatf("%s: decision %0d on trim1 %0d trim2 %0d inv %b, expected %0d %0d %0d",
                       names[cur], seen + 1, trim1, trim2, inv, d_trial[k], d_code2[k],
                       d_inv[k]));
      if (test_en !== 1'b1) fail($sformatf("%s: decision %0d with test_en %b", names[cur],
                                           seen + 1, test_en));
      bit_out = 1'(d_cmp[k]);
    end
    seen++;
    #3 cmp = bit_out;  // the comparator decides a few ns after its clock edge
  end

  // the code, stage-2 code and inv are still for SETTLE clock cycles before clk_cmp rises
  realtime t_change = 0;
  always @(trim1 or trim2 or inv) t_change = $realtime;
  always @(posedge clk_cmp) begin
    if ($realtime - t_change < SETTLE * TCLK - 0.001)
      fail($sformatf("clk_cmp rose %0.1f ns after a code change, less than SETTLE cycles",
                     $realtime - t_change));
  end

  task automatic check_idle(string name, int p1, int p2);
    if (trim1 !== 4'(p1) || trim2 !== 4'(p2))
      fail($sformatf("%s: idle trims %0d/%0d, not the pins %0d/%0d", name, trim1, trim2, p1, p2));
    if (test_en !== 1'b0 || inv !== 1'b0 || clk_cmp !== 1'b0 || done !== 1'b0)
      fail($sformatf("%s: idle test_en %b inv %b clk_cmp %b done %b, not 0", name,
                     test_en, inv, clk_cmp, done));
  endtask

  task automatic run_case(int i);
    realtime t0;
    int      cycles, n_before;
    string   name;
    name   = names[i];
    n_before = failures;
    @(negedge clk);
    trim1_pin = 4'(c_pin1[i]);
    trim2_pin = 4'(c_pin2[i]);
    #1 check_idle({name, " (before start)"}, c_pin1[i], c_pin2[i]);
    cmp  = 1'b0;
    seen = 0;
    cur  = i;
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
      fail($sformatf("%s: no done within 200 cycles (%0d decisions)", name, seen));
    end else begin
      if (seen != c_ndec[i])
        fail($sformatf("%s: %0d decisions, expected %0d", name, seen, c_ndec[i]));
      if (code1 !== 4'(c_code1[i]) || code2 !== 4'(c_code2[i]) || sat !== 1'(c_sat[i]))
        fail($sformatf("%s: code1 %0d code2 %0d sat %b, expected %0d %0d %0d", name,
                       code1, code2, sat, c_code1[i], c_code2[i], c_sat[i]));
      if (cycles != 2 + (SETTLE + 1) * c_ndec[i])
        fail($sformatf("%s: %0d cycles from start to done, expected %0d", name, cycles,
                       2 + (SETTLE + 1) * c_ndec[i]));
      repeat (3) begin
        @(negedge clk);
        if (trim1 !== 4'(c_code1[i]) || trim2 !== 4'(c_code2[i]) || test_en !== 1'b0 ||
            inv !== 1'b0 || clk_cmp !== 1'b0 || done !== 1'b1)
          fail($sformatf("%s: after done trim1 %0d trim2 %0d test_en %b inv %b clk_cmp %b done %b",
                         name, trim1, trim2, test_en, inv, clk_cmp, done));
      end
    end
    start = 1'b0;
    repeat (3) @(negedge clk);
    cur = -1;
    check_idle({name, " (after start fell)"}, c_pin1[i], c_pin2[i]);
    if (code1 !== 4'(c_code1[i]) || code2 !== 4'(c_code2[i]) || sat !== 1'(c_sat[i]))
      fail($sformatf("%s: result not kept after start fell", name));
    if (failures != n_before) $display("case %s FAILED", name);
  endtask

  initial begin
    string path;
    int    bad_cases;
    $timeformat(-9, 1, " ns", 10);
    if (!$value$plusargs("vectors=%s", path)) path = "tests/cases/ctrl_vectors.txt";
    if (read_vectors(path) != 0) begin
      failures++;
      $display("failures = %0d", failures);
      $fatal(1, "wq_ctrl vector bench: %s can't be read", path);
    end
    $display("vectors: %0d cases, %0d decisions from %s", n_cases, n_dec, path);
    #1 rst_n = 1'b0;
    #4 rst_n = 1'b1;
    bad_cases = 0;
    for (int i = 0; i < n_cases; i++) begin
      int n_before;
      n_before = failures;
      run_case(i);
      if (failures != n_before) bad_cases++;
    end
    $display("vector cases: %0d run, %0d failed", n_cases, bad_cases);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "wq_ctrl vector bench: %0d failures", failures);
    $finish;
  end

endmodule
