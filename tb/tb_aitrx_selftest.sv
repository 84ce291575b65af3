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
//   - st_done comes (no hang);
//   - no output is unknown from the first reset on.
// The reset test (cases "reset: ...") runs first: the power-up reset with the
// inputs at X, release and a start, a reset in the middle of a search, and rxd
// at X while idle. The en test (cases "en: ...") runs last, from one reset on:
// en falls in the rising and in the falling search, a start while en is low, a
// search after en returns, and a start right after a reset with en low. The model
// holds rxd low while en is low, as the receiver does. Legal inputs, as it takes them:
//   - rst_n: 0 or 1, never X; falls at any time, rises away from a clock edge;
//   - st_start: any value, X included, while rst_n is low; 0 or 1 after release;
//   - rxd: any value, X included, while rst_n is low and while idle before
//     st_start (not read); 0 or 1 from st_start to st_done;
//   - en: any value, X included, while rst_n is low; 0 or 1 after release, and
//     changes at any time;
//   - clk runs throughout.
// Closing line: "N passed, N failed". A case that fails stays listed as MISS.

`timescale 1ns / 1ps

module tb_aitrx_selftest;
  logic clk = 1'b0, rst_n = 1'b1, st_start = 1'bx, en = 1'bx;  // power-up: state unknown until the first reset
  logic rxd, rxd_m, test_en, inj_pol, inj_fire, st_done;
  logic [4:0] inj_code, code_rise, code_fall;
  logic rxd_ovr = 1'b1, rxd_val = 1'bx;  // rxd_ovr: rxd = rxd_val, not the model's

  always #10 clk = ~clk;  // 50 MHz test clock

  assign rxd = rxd_ovr ? rxd_val : rxd_m;

  aitrx_selftest dut (
      .clk, .rst_n, .st_start, .rxd, .en, .test_en, .inj_code, .inj_pol, .inj_fire,
      .st_done, .code_rise, .code_fall
  );

  rx_model m (.en, .test_en, .inj_code, .inj_pol, .inj_fire, .rxd(rxd_m));

  // ---- unknown outputs ----
  wire [18:0] outs = {test_en, inj_code, inj_pol, inj_fire, st_done, code_rise, code_fall};
  bit  watch_x = 1'b0;  // set once the first reset has acted
  int  x_errors = 0;

  task automatic note_x(input string where);
    x_errors++;
    if (x_errors <= 3)
      $display("  unknown output %s at %0t: test_en %b inj_code %b inj_pol %b inj_fire %b st_done %b code_rise %b code_fall %b",
               where, $time, test_en, inj_code, inj_pol, inj_fire, st_done, code_rise, code_fall);
  endtask

  always @(outs) if (watch_x && $isunknown(outs)) note_x("(change)");
  always @(negedge clk) if (watch_x && $isunknown(outs)) note_x("(clock)");

  // all outputs known and at their reset values
  function automatic bit at_reset_values();
    return !$isunknown(outs) && outs == '0;
  endfunction

  // ---- rule monitors ----
  int  rule_errors = 0;
  real t_fall = -1.0e9, min_gap_ns = 1.0e9;
  int  fires = 0, test_en_rises = 0;
  bit  verbose = 1'b0;

  always @(posedge test_en) test_en_rises++;

  always @(inj_code or inj_pol)
    if (inj_fire === 1'b1 && rst_n === 1'b1) begin  // a reset ends the fire and clears the code at once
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

  task automatic set_model(input real hi, input real lo, input real ratio, input real late,
                           input bit stuck);
    m.trip_hi   = hi;
    m.trip_lo   = lo;
    m.ret_ratio = ratio;
    m.late_ns   = late;
    m.stuck     = stuck;
  endtask

  task automatic clear_monitors();
    rule_errors = 0;
    min_gap_ns  = 1.0e9;
    t_fall      = -1.0e9;
    fires       = 0;
    x_errors    = 0;
    test_en_rises = 0;
  endtask

  // st_start for one clock, rxd the model's from then on
  task automatic start();
    @(posedge clk);
    #3 st_start = 1'b1;
    rxd_ovr = 1'b0;
    @(posedge clk);
    #3 st_start = 1'b0;
  endtask

  // up to limit clocks for st_done
  task automatic wait_done(output int n, input int limit);
    n = 0;
    while (st_done !== 1'b1 && n < limit) begin
      @(posedge clk);
      n++;
    end
    #1;
  endtask

  // a start, then wait for st_done
  task automatic search(output int n);
    start();
    wait_done(n, 20000);
  endtask

  function automatic bit search_ok(input int exp_rise, input int exp_fall);
    return (st_done === 1'b1) && (code_rise === 5'(exp_rise)) && (code_fall === 5'(exp_fall))
           && (rule_errors == 0) && (min_gap_ns >= 100.0) && (test_en === 1'b0)
           && (x_errors == 0);
  endfunction

  task automatic count(input bit ok);
    if (ok) passed++;
    else failed++;
  endtask

  task automatic run_case(input string name, input real hi, input real lo, input real ratio,
                          input real late, input bit stuck, input logic q0,
                          input int exp_rise, input int exp_fall);
    int  n;
    bit  ok;
    set_model(hi, lo, ratio, late, stuck);
    clear_monitors();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    m.restart(q0);
    #3 rst_n = 1'b1;
    search(n);
    ok = search_ok(exp_rise, exp_fall);
    $display("%s %-44s trips %+6.1f/%+6.1f mV ret %2.0fx late %2.0f ns: rise %2d (exp %2d) fall %2d (exp %2d), %0d fires, %0d clocks, min low gap %0.0f ns, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", name, hi, lo, ratio, late, code_rise, exp_rise, code_fall,
             exp_fall, fires, n, min_gap_ns, rule_errors, x_errors);
    count(ok);
  endtask

  // ---- the reset test ----

  // rst_n held low for 5 clocks, st_start, rxd and en at X; outputs at reset values throughout
  task automatic hold_reset(inout bit ok);
    st_start = 1'bx;
    en       = 1'bx;
    rxd_ovr  = 1'b1;
    rxd_val  = 1'bx;
    repeat (5) begin
      @(posedge clk);
      #1 ok &= at_reset_values();
    end
  endtask

  // power-up: state unknown; rst_n falls between clock edges with the inputs at X
  task automatic reset_power_up();
    bit ok_now, ok_held = 1'b1, x_before;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    st_start = 1'bx;
    en       = 1'bx;
    rxd_ovr  = 1'b1;
    rxd_val  = 1'bx;
    @(posedge clk);
    #5 x_before = $isunknown(outs);
    rst_n = 1'b0;
    #1 ok_now = at_reset_values();  // no clock edge since the fall: the reset is asynchronous
    watch_x = 1'b1;
    hold_reset(ok_held);
    count(ok_now && ok_held && x_errors == 0);
    $display("%s %-44s outputs unknown before: %0d; reset values 1 ns after rst_n falls: %0d, over 5 clocks: %0d; unknown outputs %0d",
             (ok_now && ok_held && x_errors == 0) ? "PASS" : "MISS", "reset: power-up, inputs X",
             x_before, ok_now, ok_held, x_errors);
  endtask

  // release with legal inputs, 20 clocks idle, then a search (trips +-16 mV: codes 6 / 6)
  task automatic reset_release();
    int n;
    bit ok_idle, ok;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    en = 1'b1;
    m.restart(1'b0);
    st_start = 1'b0;
    rxd_ovr  = 1'b0;
    @(posedge clk);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 ok_idle = at_reset_values();
    search(n);
    ok = ok_idle && search_ok(6, 6);
    count(ok);
    $display("%s %-44s idle 20 clocks at reset values: %0d; rise %2d (exp  6) fall %2d (exp  6), %0d clocks, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "reset: release, idle, a start", ok_idle, code_rise, code_fall,
             n, rule_errors, x_errors);
  endtask

  // rst_n falls 5 ns into a trial fire of the falling search (fire 14 of 20), inputs
  // to X; outputs to reset values at once, inj_fire and test_en low; then a full search
  task automatic reset_mid_search();
    int n, n2;
    bit busy, ok_now, ok_held = 1'b1, ok;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    m.restart(1'b0);
    #3 rst_n = 1'b1;
    @(posedge clk);
    #3 st_start = 1'b1;
    @(posedge clk);
    #3 st_start = 1'b0;
    n = 0;
    while (fires < 14 && n < 20000) begin
      @(posedge clk);
      n++;
    end
    #5 busy = (inj_fire === 1'b1) && (test_en === 1'b1) && (code_rise === 5'd6)
              && (inj_code !== 5'd0);
    rst_n    = 1'b0;
    st_start = 1'bx;
    en       = 1'bx;
    rxd_ovr  = 1'b1;
    rxd_val  = 1'bx;
    #1 ok_now = at_reset_values();
    hold_reset(ok_held);
    en = 1'b1;
    m.restart(1'b0);
    st_start = 1'b0;
    rxd_ovr  = 1'b0;
    #2 rst_n = 1'b1;
    search(n2);
    ok = busy && ok_now && ok_held && search_ok(6, 6);
    count(ok);
    $display("%s %-44s in a trial fire with code_rise 6: %0d; reset values 1 ns after rst_n falls: %0d, over 5 clocks: %0d; then rise %2d (exp  6) fall %2d (exp  6), rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "reset: in the falling search", busy, ok_now, ok_held,
             code_rise, code_fall, rule_errors, x_errors);
  endtask

  // rxd at X from reset through 20 idle clocks; legal again from st_start
  task automatic reset_rxd_x_idle();
    int n;
    bit sync_x, ok_idle, ok;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    rst_n    = 1'b0;
    st_start = 1'b0;
    en       = 1'b1;
    rxd_ovr  = 1'b1;
    rxd_val  = 1'bx;
    repeat (2) @(posedge clk);
    m.restart(1'b0);
    #3 rst_n = 1'b1;
    repeat (20) @(posedge clk);
    #1 sync_x = $isunknown(dut.rxd_s);  // the X reached the synchroniser, else the case proves nothing
    ok_idle = at_reset_values();
    search(n);
    ok = sync_x && ok_idle && search_ok(6, 6);
    count(ok);
    $display("%s %-44s synchroniser at X: %0d; idle at reset values: %0d; rise %2d (exp  6) fall %2d (exp  6), %0d clocks, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "reset: rxd X while idle", sync_x, ok_idle, code_rise,
             code_fall, n, rule_errors, x_errors);
  endtask

  // ---- the en test ----

  // stopped: st_done, both codes 0, test_en, inj_code, inj_pol and inj_fire idle
  function automatic bit stopped();
    return st_done === 1'b1 && code_rise === 5'd0 && code_fall === 5'd0 && test_en === 1'b0
           && inj_code === 5'd0 && inj_pol === 1'b0 && inj_fire === 1'b0;
  endfunction

  // reset with en high, the model restarted in state q0
  task automatic fresh_reset(input logic q0);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b1;
    m.restart(q0);
    #3 rst_n = 1'b1;
  endtask

  // trips +-16 mV; en falls 5 ns into a trial fire that would flip the comparator,
  // and the model holds rxd low from then on. The search must stop within 6 clocks
  // and start no fire after en fell, and the fire under way must end within 4.
  // en stays low 20 clocks with the outputs stopped, then returns high.
  task automatic en_falls(input string name, input int fire, input logic pol,
                          input int rise_before);
    int  n = 0, fires_then;
    bit  busy, ok_now, ok_held = 1'b1, ok;
    real t_en, fire_end_ns;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    start();
    while (fires < fire && n < 20000) begin
      @(posedge clk);
      n++;
    end
    #5 busy = (inj_fire === 1'b1) && (test_en === 1'b1) && (inj_pol === pol)
              && (inj_code !== 5'd31) && (code_rise === 5'(rise_before));
    en = 1'b0;
    t_en = $realtime;
    fires_then = fires;
    wait_done(n, 100);
    fire_end_ns = t_fall - t_en;
    ok_now = stopped();
    repeat (20) begin
      @(posedge clk);
      #1 ok_held &= stopped();
    end
    en = 1'b1;
    repeat (5) @(posedge clk);
    ok = busy && n <= 6 && ok_now && ok_held && fires == fires_then && fire_end_ns >= 0.0
         && fire_end_ns <= 80.0 && rule_errors == 0 && x_errors == 0;
    count(ok);
    $display("%s %-44s in trial fire %0d with code_rise %0d: %0d; st_done %0d clocks after en fell, fire ended after %0.0f ns; rise %2d fall %2d (exp 0 0), stopped: %0d, held 20 clocks: %0d, fires after en fell %0d, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", name, fire, rise_before, busy, n, fire_end_ns, code_rise,
             code_fall, ok_now, ok_held, fires - fires_then, rule_errors, x_errors);
  endtask

  // a search with en high (codes 6 / 6), en low 10 idle clocks, then a start: st_done
  // within 3 clocks, codes 0, test_en never high, no fire
  task automatic en_low_start();
    int n, n0, rises_then, fires_then, rise0, fall0;
    bit first, idle, fresh_done, ok;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    search(n0);
    first = search_ok(6, 6);
    rise0 = code_rise;
    fall0 = code_fall;
    en = 1'b0;
    rises_then = test_en_rises;
    fires_then = fires;
    repeat (10) @(posedge clk);
    #1 idle = st_done === 1'b1 && code_rise === 5'd6 && code_fall === 5'd6
              && test_en === 1'b0 && inj_fire === 1'b0;
    start();
    fresh_done = st_done === 1'b0;
    wait_done(n, 100);
    ok = first && idle && fresh_done && n <= 3 && stopped() && test_en_rises == rises_then
         && fires == fires_then && rule_errors == 0 && x_errors == 0;
    count(ok);
    $display("%s %-44s search before: rise %0d fall %0d (exp 6 6); idle with en low: %0d; st_done fell: %0d, back %0d clocks later; rise %2d fall %2d (exp 0 0), stopped: %0d, test_en rises %0d, fires %0d, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "en: st_start while en low", rise0, fall0,
             idle, fresh_done, n, code_rise, code_fall, stopped(), test_en_rises - rises_then,
             fires - fires_then, rule_errors, x_errors);
  endtask

  // en high again after the refused start, no reset: trips +25/-7, codes 9 / 3
  task automatic en_back();
    int n;
    bit ok;
    set_model(25.0, -7.0, 40.0, 0.0, 0);
    clear_monitors();
    @(posedge clk);
    #3 en = 1'b1;
    repeat (5) @(posedge clk);
    search(n);
    ok = search_ok(9, 3);
    count(ok);
    $display("%s %-44s rise %2d (exp  9) fall %2d (exp  3), %0d fires, %0d clocks, min low gap %0.0f ns, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "en: high again, a search (trips +25/-7)", code_rise,
             code_fall, fires, n, min_gap_ns, rule_errors, x_errors);
  endtask

  // en low through reset and a start at the second clock after release. The en
  // synchroniser resets high, so this start is taken and test_en can pulse for two
  // clocks, but the search must stop before its first fire with codes 0.
  task automatic en_low_reset();
    int n;
    bit ok;
    set_model(16.0, -16.0, 40.0, 0.0, 0);
    clear_monitors();
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    en = 1'b0;
    m.restart(1'b0);
    #3 rst_n = 1'b1;
    search(n);
    ok = n <= 5 && stopped() && fires == 0 && rule_errors == 0 && x_errors == 0;
    count(ok);
    $display("%s %-44s st_done %0d clocks after the start; rise %2d fall %2d (exp 0 0), stopped: %0d, test_en rises %0d, fires %0d, rule errors %0d, unknown outputs %0d",
             ok ? "PASS" : "MISS", "en: low through reset, a start at once", n, code_rise,
             code_fall, stopped(), test_en_rises, fires, rule_errors, x_errors);
    en = 1'b1;
  endtask

  initial begin
    if ($test$plusargs("vcd")) begin
      $dumpfile("tb_aitrx_selftest.vcd");
      $dumpvars(0, tb_aitrx_selftest);
    end
    reset_power_up();
    reset_release();
    reset_mid_search();
    reset_rxd_x_idle();
    // name, trip_hi, trip_lo (mV), return ratio, late (ns), stuck, start state, expected rise, fall
    verbose = 1'b1;
    $display("code sequence of the centred case:");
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
    // fire 8 tries code 6 and fire 14 code 8 (trips +-16 mV): both would flip
    fresh_reset(1'b0);
    en_falls("en: falls in the rising search", 8, 1'b1, 0);
    en_falls("en: falls in the falling search", 14, 1'b0, 6);
    en_low_start();
    en_back();
    en_low_reset();
    $display("%0d passed, %0d failed", passed, failed);
    $display("tb_passed = %0d", passed);
    $display("tb_failed = %0d", failed);
    $finish;
  end
endmodule
