// rx_model: behavioural receiver for the self-test bench.
//
// What the controller sees of the analog core in test mode, input-referred:
//   v_in = v_trial + v_ret   (mV at the receiver input)
//   v_trial = s * code * lsb_mv           for t_ramp_ns after inj_fire rises
//   v_ret   = -s * code * lsb_mv / ret_ratio   for t_ramp_ns * ret_ratio after it falls
// (a current-starved ramp injects a flat current while it runs; PA1's settling,
// some 0.1 to 0.3 ns, is left out). s = +1 when inj_pol = 1.
// Comparator: state q goes high when v_in > trip_hi, low when v_in < trip_lo;
// rxd follows q after delay_ns + late_ns (late_ns: a slow, late trip, R5).
// stuck = 1 holds rxd low whatever happens (a dead receiver).
// en = 0 (powered down) holds rxd low too, and the comparator loses its state:
// q is 0 when en returns, and no trial or return moves it while en is low.
// Hold margin, as the mc bench defines it: min(trip_hi, -trip_lo).
//
// The fields are variables, not parameters, so that one bench runs many cases.

`timescale 1ns / 1ps

module rx_model (
    input  logic       en,
    input  logic       test_en,
    input  logic [4:0] inj_code,
    input  logic       inj_pol,
    input  logic       inj_fire,
    output logic       rxd
);
  real lsb_mv    = 3.0;   // injector LSB, input-referred (tt_27 target)
  real t_ramp_ns = 2.0;   // trial ramp time T
  real ret_ratio = 40.0;  // return ramp is this many times slower
  real trip_hi   = 16.0;  // mV
  real trip_lo   = -16.0; // mV
  real delay_ns  = 0.73;  // comparator and buffer delay; not a clock multiple
  real late_ns   = 0.0;   // extra delay of a late trip
  bit  stuck     = 1'b0;

  real v_trial = 0.0, v_ret = 0.0, a_fired = 0.0;
  logic q = 1'b0;

  function automatic void judge();
    real v;
    if (en !== 1'b1) return;
    v = v_trial + v_ret;
    if (!q && v > trip_hi) q = 1'b1;
    else if (q && v < trip_lo) q = 1'b0;
  endfunction

  // trial ramp: flat injected step for t_ramp_ns
  always @(posedge inj_fire) begin
    if (test_en) begin
      a_fired = (inj_pol ? 1.0 : -1.0) * inj_code * lsb_mv;
      v_trial = a_fired;
      judge();
      #(t_ramp_ns);
      v_trial = 0.0;
      judge();
    end
  end

  // return ramp: the same charge back, ret_ratio times slower
  always @(negedge inj_fire) begin
    if (test_en) begin
      v_ret = -a_fired / ret_ratio;
      judge();
      #(t_ramp_ns * ret_ratio);
      v_ret = 0.0;
      judge();
    end
  end

  // power-down and power-up
  always @(negedge en) q = 1'b0;
  always @(posedge en) judge();

  // rxd follows the state after the delay (transport)
  always @(q or en) rxd <= #(delay_ns + late_ns) ((stuck || en !== 1'b1) ? 1'b0 : q);

  // a new case: restart with a given state, then judge v_in = 0 at once
  task automatic restart(input logic q0);
    v_trial = 0.0;
    v_ret = 0.0;
    q = q0;
    rxd = (stuck || en !== 1'b1) ? 1'b0 : q0;
    judge();
  endtask
endmodule
