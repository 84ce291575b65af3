// aitrx_selftest: self-test controller of the aitrx receiver.
//
// Finds, for each edge of the comparator, the smallest injector code that
// flips it, by a 5-bit binary search (architecture, "Test mode"; review R3, R5).
//
// One trial of edge s (s = 1: rising, rxd 0 -> 1; s = 0: falling):
//   1. reset: code 31 with pol = !s, inj_fire high FIRE_CLKS clocks, then low;
//   2. wait WAIT_CLKS clocks with inj_fire low: the reset's slow return ramp
//      (64 x less current than the 2 ns trial ramp; 175 ns at tt_27, 210 ns
//      at ss_1v08_m20, half-height widths) ends inside it;
//   3. check the synchronised rxd: it must read !s. If not, repeat the reset,
//      at most MAX_RESETS times in all; then the edge is reported as 0;
//   4. trial: the code under test with pol = s, inj_fire high FIRE_CLKS clocks;
//      rxd is sampled at the last clock edge of inj_fire, long after the
//      2 ns ramp and before the return ramp starts;
//   5. wait WAIT_CLKS clocks with inj_fire low (the trial's return ramp).
// Codes and pol change only on a clock edge at which inj_fire has been low for
// at least one whole clock, and they are held while it is high, so the
// injector never sees a code change during a ramp.
//
// The search keeps r = the largest code known not to flip the edge, MSB first;
// the trip code is r + 1. Each edge's trip is then estimated as (code - 1/2) LSB
// and the hysteresis as (code_rise + code_fall - 1) LSB.
//
// Code 0 means "edge not measured": code 0 injects nothing and cannot be a
// trip code, so it is free as a flag. It is reported when code 31 (93 mV,
// full scale) did not flip the edge, or when the reset before a trial did not
// take MAX_RESETS times running (a comparator that cannot hold that state, or
// rxd stuck). A tester must fail a die that reports 0 on either edge.
//
// Polarity convention: inj_pol = 1 makes a positive differential step (the
// injector pulls the outn side down), which drives rxd high.
//
// rxd is asynchronous to clk (it comes from the comparator): two flip-flops
// synchronise it; the FSM reads only the synchronised copy.
//
// Clock: 50 MHz test clock. FIRE_CLKS = 4 reads rxd as it was about two clocks
// (40 ns) after the ramp started, which leaves a slow (late) trip 38 ns.
// WAIT_CLKS = 10: the reset check reads rxd as it was 180 ns after inj_fire
// fell, and the trial fires 260 ns after it, past the injector's return
// (175 ns at tt_27, 210 ns at ss_1v08_m20). The floor is 5 clocks (100 ns).

`timescale 1ns / 1ps

module aitrx_selftest #(
    parameter int FIRE_CLKS  = 4,  // clocks inj_fire stays high (>= 3: sync latency + 1)
    parameter int WAIT_CLKS  = 10, // clocks inj_fire stays low after each fire (>= 5)
    parameter int MAX_RESETS = 4   // reset attempts before an edge is given up
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       st_start,
    input  logic       rxd,
    output logic       test_en,
    output logic [4:0] inj_code,
    output logic       inj_pol,
    output logic       inj_fire,
    output logic       st_done,
    output logic [4:0] code_rise,
    output logic [4:0] code_fall
);

  // ---- rxd synchroniser (two flip-flops) ----
  logic rxd_m, rxd_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rxd_m <= 1'b0;
      rxd_s <= 1'b0;
    end else begin
      rxd_m <= rxd;
      rxd_s <= rxd_m;
    end
  end

  // ---- sequencer ----
  typedef enum logic [3:0] {
    S_IDLE,        // waiting for st_start
    S_EN_WAIT,     // test_en just set: let the switches settle
    S_RST_SET,     // set code 31 and pol = !edge, inj_fire low
    S_RST_FIRE,    // inj_fire high
    S_RST_WAIT,    // inj_fire low, return ramp
    S_RST_CHECK,   // did the reset take?
    S_TRY_SET,     // set the trial code and pol = edge, inj_fire low
    S_TRY_FIRE,    // inj_fire high; sample rxd at the last edge
    S_TRY_WAIT,    // inj_fire low, return ramp
    S_NEXT,        // search step and bookkeeping
    S_DONE
  } state_t;

  localparam int CW = 8;  // counter width, holds FIRE_CLKS and WAIT_CLKS

  state_t        state;
  logic [CW-1:0] cnt;
  logic          edge_s;      // 1: rising edge (code_rise), 0: falling (code_fall)
  logic [4:0]    r;           // largest code known not to flip
  logic [2:0]    bitp;        // bit under test, 4 down to 0
  logic [4:0]    trial;       // r with bit bitp set
  logic          flipped;     // last trial flipped the comparator
  logic [2:0]    resets;      // reset attempts for the current trial
  logic          fail;        // the current edge could not be measured

  assign trial = r | (5'd1 << bitp);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= S_IDLE;
      cnt       <= '0;
      edge_s    <= 1'b1;
      r         <= '0;
      bitp      <= 3'd4;
      flipped   <= 1'b0;
      resets    <= '0;
      fail      <= 1'b0;
      test_en   <= 1'b0;
      inj_code  <= '0;
      inj_pol   <= 1'b0;
      inj_fire  <= 1'b0;
      st_done   <= 1'b0;
      code_rise <= '0;
      code_fall <= '0;
    end else begin
      case (state)
        S_IDLE: begin
          if (st_start) begin
            test_en <= 1'b1;
            st_done <= 1'b0;
            edge_s  <= 1'b1;
            r       <= '0;
            bitp    <= 3'd4;
            fail    <= 1'b0;
            resets  <= '0;
            cnt     <= '0;
            state   <= S_EN_WAIT;
          end
        end

        S_EN_WAIT: begin
          if (cnt == CW'(WAIT_CLKS - 1)) begin
            cnt   <= '0;
            state <= S_RST_SET;
          end else cnt <= cnt + 1'b1;
        end

        S_RST_SET: begin  // inj_fire is low here and was low last clock
          inj_code <= 5'd31;
          inj_pol  <= ~edge_s;
          resets   <= resets + 1'b1;
          state    <= S_RST_FIRE;
        end

        S_RST_FIRE: begin  // high for FIRE_CLKS clocks, counted from its rise
          inj_fire <= 1'b1;
          if (cnt == CW'(FIRE_CLKS)) begin
            inj_fire <= 1'b0;
            cnt      <= '0;
            state    <= S_RST_WAIT;
          end else cnt <= cnt + 1'b1;
        end

        S_RST_WAIT: begin
          if (cnt == CW'(WAIT_CLKS - 1)) begin
            cnt   <= '0;
            state <= S_RST_CHECK;
          end else cnt <= cnt + 1'b1;
        end

        S_RST_CHECK: begin
          if (rxd_s == ~edge_s) begin
            resets <= '0;
            state  <= S_TRY_SET;
          end else if (resets >= 3'(MAX_RESETS)) begin
            fail  <= 1'b1;  // cannot hold the reset state: give the edge up
            state <= S_NEXT;
          end else begin
            state <= S_RST_SET;  // repeat the reset
          end
        end

        S_TRY_SET: begin
          inj_code <= trial;
          inj_pol  <= edge_s;
          state    <= S_TRY_FIRE;
        end

        S_TRY_FIRE: begin  // high for FIRE_CLKS clocks, counted from its rise
          inj_fire <= 1'b1;
          if (cnt == CW'(FIRE_CLKS)) begin
            inj_fire <= 1'b0;
            flipped  <= (rxd_s == edge_s);
            cnt      <= '0;
            state    <= S_TRY_WAIT;
          end else cnt <= cnt + 1'b1;
        end

        S_TRY_WAIT: begin
          if (cnt == CW'(WAIT_CLKS - 1)) begin
            cnt <= '0;
            if (!flipped) r <= trial;
            state <= S_NEXT;
          end else cnt <= cnt + 1'b1;
        end

        S_NEXT: begin
          if (!fail && bitp != 3'd0) begin
            bitp  <= bitp - 1'b1;
            state <= S_RST_SET;
          end else begin
            // edge finished: trip code r + 1, or 0 if not measured
            if (edge_s) code_rise <= (fail || r == 5'd31) ? 5'd0 : r + 5'd1;
            else        code_fall <= (fail || r == 5'd31) ? 5'd0 : r + 5'd1;
            r      <= '0;
            bitp   <= 3'd4;
            fail   <= 1'b0;
            resets <= '0;
            if (edge_s) begin
              edge_s <= 1'b0;
              state  <= S_RST_SET;
            end else begin
              state <= S_DONE;
            end
          end
        end

        S_DONE: begin
          test_en  <= 1'b0;
          inj_code <= '0;
          inj_pol  <= 1'b0;
          st_done  <= 1'b1;
          state    <= S_IDLE;
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
