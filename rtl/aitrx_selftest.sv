// aitrx_selftest: self-test controller of the aitrx receiver.
// For each edge of the comparator it binary-searches, MSB first, the smallest
// injector code that flips rxd; each trial follows a full-scale reset of the
// other sign, which is checked and repeated up to MAX_RESETS times. It reports
// code_rise and code_fall, or 0 for an edge that could not be measured (code 31
// did not flip it, or its reset did not take). rxd and en are read through
// two-flip-flop synchronisers, and inj_code and inj_pol change only while inj_fire
// is low. With en low (receiver powered down) no search runs: one that is under
// way stops, and a start is refused, each with both codes 0 and st_done.

`timescale 1ns / 1ps

module aitrx_selftest #(
    parameter int FIRE_CLKS  = 4,  // clocks inj_fire stays high (>= 3: sync latency + 1); 4 at 50 MHz leaves a late trip 38 ns
    parameter int WAIT_CLKS  = 10, // clocks inj_fire stays low after each fire (>= 5): past the injector's return ramp
    parameter int MAX_RESETS = 4   // reset attempts before an edge is given up
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       st_start,
    input  logic       rxd,
    input  logic       en,        // receiver enable; low: powered down, rxd held low
    output logic       test_en,
    output logic [4:0] inj_code,
    output logic       inj_pol,   // 1: positive differential step, drives rxd high
    output logic       inj_fire,
    output logic       st_done,
    output logic [4:0] code_rise, // trip codes; trip (code - 1/2) LSB, 0: not measured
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

  // ---- en synchroniser (two flip-flops) ----
  // en comes from the chiplet's logic, asynchronous to clk, and fans out to most of
  // the sequencer. Read directly, a change near a clock edge could abort some
  // registers and not others, so it gets two flip-flops like rxd. They reset high so
  // that a start right after reset is not refused while a high en is still on its
  // way in. A low en then stops that search two clocks later, before its first fire.
  logic en_m, en_s;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_m <= 1'b1;
      en_s <= 1'b1;
    end else begin
      en_m <= en;
      en_s <= en_m;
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
    end else if (!en_s && state != S_IDLE && state != S_DONE) begin
      // en fell during a search: rxd is held low and every later trial would read
      // as not flipped. End the fire here and clear code and pol a clock later in
      // S_DONE, so that they never change while inj_fire is high.
      inj_fire  <= 1'b0;
      code_rise <= '0;
      code_fall <= '0;
      state     <= S_DONE;
    end else begin
      case (state)
        S_IDLE: begin
          if (st_start && en_s) begin
            test_en <= 1'b1;
            st_done <= 1'b0;
            edge_s  <= 1'b1;
            r       <= '0;
            bitp    <= 3'd4;
            fail    <= 1'b0;
            resets  <= '0;
            cnt     <= '0;
            state   <= S_EN_WAIT;
          end else if (st_start) begin  // refused: receiver off
            st_done   <= 1'b0;
            code_rise <= '0;
            code_fall <= '0;
            state     <= S_DONE;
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
