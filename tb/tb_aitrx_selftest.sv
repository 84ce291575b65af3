// tb_aitrx_selftest: Icarus bench of the self-test controller against rx_model.
//
// Each case sets the model's trip points (and return ratio, late trip, stuck
// output), runs the controller once from st_start to st_done at a 50 MHz clock,
// and compares code_rise and code_fall with the codes worked out by hand
// (LSB 3 mV: the smallest code c with c * 3 mV beyond the trip; 0 = edge not
// measured). It also checks the controller's rules on every run:
//   - inj_code and inj_pol never change while inj_fire is high;
//   - inj_fire rises only with test_en high;
//   - inj_fire stays low at least 5 clocks (100 ns) after each fall;
//   - st_done comes (no hang).
// Closing line: "N passed, N failed". A case that fails stays listed as MISS.

`timescale 1ns / 1ps

module tb_aitrx_selftest;
  logic clk = 1'b0, rst_n = 1'b0, st_start = 1'b0;
  logic rxd, test_en, inj_pol, inj_fire, st_done;
  logic [4:0] inj_code, code_rise, code_fall;

  always #10 clk = ~clk;  // 50 MHz test clock

  aitrx_selftest dut (
      .clk, .rst_n, .st_start, .rxd, .test_en, .inj_code, .inj_pol, .inj_fire,
      .st_done, .code_rise, .code_fall
  );

  rx_model m (.test_en, .inj_code, .inj_pol, .inj_fire, .rxd);

  // ---- rule monitors ----
  int  rule_errors = 0;
  real t_fall = -1.0e9, min_gap_ns = 1.0e9;
  int  fires = 0;
  bit  verbose = 1'b0;

  always @(inj_code or inj_pol)
    if (inj_fire === 1'b1) begin
      rule_errors++;
      $display("  rule: code or pol changed while inj_fire high at %0t", $time);
    end

  always @(posedge inj_fire) begin
    fires++;
    if (test_en !== 1'b1) begin
      rule_errors++;
      $display("  rule: inj_fire without test_en at %0t", $time);
    end
    if ($realtime - t_fall < min_gap_ns) min_gap_ns = $realtime - t_fall;
    if (verbose)
      $display("    %8.1f ns fire code %2d pol %0d (%s)", $realtime, inj_code, inj_pol,
               (inj_code == 31 && inj_pol != dut.edge_s) ? "reset" : "trial");
  end

  always @(negedge inj_fire) begin
    t_fall = $realtime;
    if (verbose)
      $display("    %8.1f ns   end of fire: rxd_s %0d", $realtime, dut.rxd_s);
  end

  // ---- one case ----
  int passed = 0, failed = 0;

  task automatic run_case(input string name, input real hi, input real lo, input real ratio,
                          input real late, input bit stuck, input logic q0,
                          input int exp_rise, input int exp_fall);
    int  n;
    bit  ok;
    m.trip_hi   = hi;
    m.trip_lo   = lo;
    m.ret_ratio = ratio;
    m.late_ns   = late;
    m.stuck     = stuck;
    rule_errors = 0;
    min_gap_ns  = 1.0e9;
    t_fall      = -1.0e9;
    fires       = 0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    m.restart(q0);
    #3 rst_n = 1'b1;
    @(posedge clk);
    #3 st_start = 1'b1;
    @(posedge clk);
    #3 st_start = 1'b0;
    n = 0;
    while (st_done !== 1'b1 && n < 20000) begin
      @(posedge clk);
      n++;
    end
    #1;
    ok = (st_done === 1'b1) && (code_rise == exp_rise) && (code_fall == exp_fall)
         && (rule_errors == 0) && (min_gap_ns >= 100.0) && (test_en === 1'b0);
    $display("%s %-44s trips %+6.1f/%+6.1f mV ret %2.0fx late %2.0f ns: rise %2d (exp %2d) fall %2d (exp %2d), %0d fires, %0d clocks, min low gap %0.0f ns, rule errors %0d",
             ok ? "PASS" : "MISS", name, hi, lo, ratio, late, code_rise, exp_rise, code_fall,
             exp_fall, fires, n, min_gap_ns, rule_errors);
    if (ok) passed++;
    else failed++;
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_aitrx_selftest.vcd");
      $dumpvars(0, tb_aitrx_selftest);
    end
    // name, trip_hi, trip_lo (mV), return ratio, late (ns), stuck, start state, expected rise, fall
    verbose = 1'b1;
    $display("code sequence of the first case:");
    run_case("centred +-16 mV", 16.0, -16.0, 40.0, 0.0, 0, 1'b0, 6, 6);
    verbose = 1'b0;
    run_case("offset +4.5 mV (trips +25/-7)", 25.0, -7.0, 40.0, 0.0, 0, 1'b1, 9, 3);
    run_case("offset -4.5 mV (trips +7/-25)", 7.0, -25.0, 40.0, 0.0, 0, 1'b0, 3, 9);
    run_case("late trip, 30 ns (R5)", 16.0, -16.0, 40.0, 30.0, 0, 1'b0, 6, 6);
    // the review's case: hold margin 3 mV; the return of a 93 mV reset is 2.3 mV
    run_case("hold margin 3 mV, return 40x", 3.0, -29.0, 40.0, 0.0, 0, 1'b1, 2, 10);
    // the old plan (return 20x: 4.65 mV) flips the reset back: the controller
    // must give the edge up (0) after MAX_RESETS tries, not hang or misread
    run_case("hold margin 3 mV, return 20x: refused", 3.0, -29.0, 20.0, 0.0, 0, 1'b1, 0, 10);
    // a trip beyond full scale: code 31 cannot flip the rising edge (0), and the
    // +93 mV reset before each falling trial cannot take either, so fall is 0 too
    run_case("trip beyond full scale (+100 mV)", 100.0, -16.0, 40.0, 0.0, 0, 1'b0, 0, 0);
    run_case("largest code (+92 mV)", 92.0, -16.0, 40.0, 0.0, 0, 1'b0, 31, 6);
    run_case("smallest codes (+-2.5 mV)", 2.5, -2.5, 40.0, 0.0, 0, 1'b0, 1, 1);
    // cannot hold low: the rising edge's reset never takes (0); a falling trial
    // flips it low, but it returns high at once, before rxd is sampled (0)
    run_case("cannot hold low (trips -2/-30)", -2.0, -30.0, 40.0, 0.0, 0, 1'b0, 0, 0);
    run_case("rxd stuck low", 16.0, -16.0, 40.0, 0.0, 1, 1'b0, 0, 0);
    $display("%0d passed, %0d failed", passed, failed);
    $display("tb_passed = %0d", passed);
    $display("tb_failed = %0d", failed);
    $finish;
  end
endmodule
