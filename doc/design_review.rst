Design review table
===================

The findings of the design review of the plan ("Design review of the aitrx plan",
R1 to R10), of the second review of the plan (the issue "Cases from a second
review of the plan", cases 1 and 2), of the review of the first cut ("Design
review of the aitrx plan", section "Review of the first cut", F1 to F7), and
three cases of the issue "Corners and mismatch closed, then PA1, PA2 and the
comparator drawn and extracted" (items 1, 3 and 6). Each row gives the failing
case, a severity, the fix or the reason for none, and the test or run that
answers it. A row not yet answered reads "open" with its key on the pending list
(``signoff/pending``). "This issue" is the last one named above; "open: this
issue, Part A" marks a fix that it builds.

Severity: high, a binding row fails or a check passes a circuit that fails;
medium, margin lost, a test that hides a failure, or a gap in the checks; low,
cost.

Figures are schematic simulations with wire estimates. A run named by its bench
and corner was run as ``signoff sim signoff/aitrx.toml BENCH --corner C``;
"signoff run, 2026-12-20" is the whole sign-off on a clean clone that day.
``design/aitrx_r1.toml`` stood at ``signoff/aitrx_r1.toml`` when its run was
made; only its place has changed since.

.. list-table::
   :header-rows: 1
   :widths: 12 26 7 28 27

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
   * - R1 Hysteresis window across PVT
     - With plain gm·R preamps and a trip set by the comparator pair's
       overdrive, hysteresis goes roughly as 1/(mobility·R²): from 35 mV at tt, about
       19 to 24 mV at ss_1v08_m20 and 46 to 49 mV at ss_1v08_85 (the review's
       estimate), and the locked res pairing cancels instead of bracketing.
     - high
     - Preamp gains set by rppd ratios (PA1 735/163 ohm, PA2 1240/253 ohm);
       comparator trip set by tail current times a 430 ohm rppd. The trip
       still follows the comparator's input common mode (F4): open: this
       issue, Part A (``r1_cross_cases``).
     - hyst at the four corners: 29.7 (tt_27), 26.1 (ss_1v08_m20), 24.8
       (ss_1v08_85), 32.1 (ff_1v32_m20) mV; ratio ss_1v08_85 / ss_1v08_m20 =
       0.95; met, 24.8 mV is 0.8 mV inside the window. Cross cases,
       ``signoff sim design/aitrx_r1.toml hyst --corner
       ss_1v08_85_resbcs,ff_1v32_m20_reswcs``: 10.3 mV slow and hot with res
       bcs (missed), 31.4 mV fast and cold with res wcs.
   * - R2 Width spread counts the rise/fall skew twice; the Tx made the skew
       large
     - Runs of ones measure n·UI + delta and runs of zeros n·UI - delta, so
       the spread is 2·delta + ISI: 110 to 140 ps against 100 with the plan's
       split. A Tx coil returned to ground gives peaks 3 to 5 times apart on
       the two edges (the review's estimate).
     - high
     - Ltx returned to a vdd_tx/2 source (``benches/rx.sp``); budget delta at
       most 20 ps, ISI at most 30 ps; the buffer's mirror set for rise against
       fall (design notes, "Rise against fall").
     - rx tt_27 prints delay_rise_ps, delay_fall_ps, pulse_pos_mv,
       pulse_neg_mv: 407 / 404 ps, 68.0 / 60.3 mV, width_spread 94 ps. At
       ss_1v08_m20 and ss_1v08_85 rxd does not flip and the spread is not
       measured: open: this issue, Part A (``aitrx:spec:width_spread``).
   * - R3 The injector could not reach the trip codes
     - 15 fF a side ramped 1.2 V in 1 ns into PA1's 690 ohm load gives 12 mV
       at PA1's output, 1.7 to 3.3 LSB at the input; with trips near code 6 and a reset that
       needs 31, both searches end at 31 and the self-test reports about
       183 mV against 35 mV.
     - high
     - Array sized by charge, behind a PMOS series switch a side opened by
       ``test_en``; the LSB sized on the real receiver (design notes,
       "Narrow-width effect").
     - inj_lsb tt_27: 2.995 mV a code, code 31 = 89.8 mV, 3.8 fF left on a PA1
       output with test_en low; rx runs with test_en low. Own row
       injector_lsb.
   * - R4 Preamp gain-bandwidth against the capacitance on its output
     - PA2's input pair, drains, injector and wire put 105 to 195 fF on PA1's
       output; a gain of 2.45 at 3 GHz there needs a gm/Id of 24 to 45, beyond
       the lv NMOS. An exponential Tx pulse keeps 40 to 54% of its peak through
       two 3 GHz poles, so at ss_1v08_85 the trip is barely met.
     - high
     - Node capacitances in the budget, stage currents from gm = A·2π·f·C,
       lower gain a stage; a cap_cmim across each preamp's degeneration lifts
       the pulse gain and leaves the DC gain (design notes, "No flip on the
       chain's pulse").
     - preamp_ac prints gain, -3 dB point, common modes and currents with PA2
       and the injector as PA1's load (the comparator still a 25 fF
       estimate); own rows preamp_bandwidth_pa1 and preamp_bandwidth_pa2. rx
       tt_27: 160 / 150 mV at the comparator input (cmp_pulse_pos_mv,
       cmp_pulse_neg_mv) against trips of about ±43 mV there (14.85 mV
       input-referred, hyst tt_27, times the DC gain 2.88). Slow corners: see
       the slow-corner row.
   * - R5 The self-test reset's return ramp pushed every trial
     - The reset's return, 20 times slower, carries 1.55 LSB in the trial's
       direction for one 50 MHz clock: each edge reads 1 to 2 codes early and
       the hysteresis 2 to 3 LSB low, where the budget already filled the
       2 LSB limit.
     - high
     - The controller waits 10 clocks (floor 5) after each reset and each
       trial, checks that the reset took and repeats it (at most 4 times);
       the injector's return is 51 times slower than its trial ramp (design
       notes, "Return ratio").
     - tb/ late-trip case (30 ns); selftest tt_27: codes 6 / 6, error
       1.09 LSB.
   * - R6 Ramp read at the source, not at the receiver input
     - A ramp in series with Lrx reaches coilp - coiln through R_term /
       (R_term + R_s), 3 to 6% low: hysteresis reads 3 to 6% high and the
       self-test compares against a different reference (0.35 to 0.7 LSB).
     - medium
     - Every trip point and amplitude is read at v(coilp) - v(coiln).
     - The hyst, mc and selftest decks read trips there (selftest on the ramp
       copy's own input).
   * - R7 Unsigned hold margin passes a comparator that cannot hold
     - Offset +20 mV with 32 mV of hysteresis puts both trips above zero (+4
       and +36 mV); the nearer trip's distance reads 4 mV and passes a 3 mV
       row, while the high state falls back at zero input.
     - high
     - hold_margin_mv = min(trip_hi, -trip_lo), signed; trips in the wrong
       order are refused.
     - ``tests/test_measure.py``: trips +4 and +36 mV give -4 mV; trips in
       the wrong order are refused. Own row hold_margin (mc, 50 samples).
   * - R8 Refusing on a missing crossing voids error counting
     - The specification's synthetic PRBS with 3 flipped bits adds or removes
       crossings: a measurement that refuses on a missing crossing never
       prints bit_errors = 3, and one missed pulse in a real run voids delay,
       current and energy too.
     - high
     - Bit errors by sampling at bit centres after a latency from the
       lead-in; refusal only for delay and width (design notes, "A refused
       delay voided the bit-error count").
     - ``tests/test_measure.py``: three flipped bits count three; a missed
       pulse is an error while delay and width refuse. The rx post script
       keeps bit_errors when it refuses delay.
   * - R9 Tx current could land in supply_ma
     - The inv_16 draws 4 to 12 mA while driving the coil; on a shared source
       that alone exceeds 2.2 mA.
     - medium
     - The Tx on its own ``{vdd_tx}`` source; supply_ma from the receiver's
       vdd, which also feeds the 50 uA bench current.
     - The sources of ``benches/rx.sp``.
   * - R10 Model check cost
     - A transistor PRBS-15 at every spacing for the 15% delay check is about
       240 rx runs, beyond CI's time.
     - low
     - Delays compared on the transistor PRBS-7 at the same corner; the
       PRBS-15 spacing sweep runs on the model alone.
     - open (``model``, ``aitrx:spec:model_delay_agreement``): the model is
       not built.
   * - Second review, case 1: the reset's return flips a comparator with a
       3 mV hold margin
     - With trips near +3 and -27 mV (a 3 mV hold margin), a return step of
       more than 3 mV flips the comparator out of its reset state before the
       trial, and the search reads wrong codes.
     - medium
     - Injector return 51 times slower than the trial ramp, 1.6 mV at code 31
       (inj_lsb tt_27; design notes, "Return ratio"); the controller waits
       10 clocks.
     - tb/ case with trips +3 / -29 mV and a 40 times return reads 2 / 10.
       Own rows selftest_hold3 (the transistor self-test with a 12.4 mV source
       in series with the coil): 1.09 LSB at tt_27; injector_return_step:
       1.75 mV at tt_27, 1.84 mV at ss_1v08_85 (signoff run, 2026-12-20).
   * - Second review, case 2: the transistors never see the 25 um pulse
     - Only the model runs at 25 um, so the largest pulse (overdrive and
       ringing) never reaches the transistors.
     - medium
     - rx takes ``spacing_um`` (k = k60·M(x) / M(50 um)); own row
       prbs_errors_25um at every corner. The model's delay check at 25 um
       waits for the model.
     - prbs_errors_25um: 0 bits at tt_27, ss_1v08_m20 and ff_1v32_m20, 64 at
       ss_1v08_85 (rx at spacing_um = 25, signoff run, 2026-12-20): open:
       this issue, Part A (``aitrx:spec:prbs_errors_25um``). Model part open
       (``model``, ``aitrx:spec:model_delay_agreement``).
   * - F1 rxd never moves at the slow corners
     - At ss_1v08_m20 and ss_1v08_85 the comparator's low output sits at
       0.22 V, so its pair and tail are in triode, and a 178 mV pulse (four
       times the trip) brings cp and cn within 15 mV before they fall back
       (the review of the first cut, on rx at ss_1v08_m20 with the comparator
       nodes saved).
     - high
     - A limited or clamped swing that keeps the pair saturated, judged on
       the chain's own pulse: open: this issue, Part A
       (``aitrx:spec:prbs_errors``, ``aitrx:spec:delay``,
       ``aitrx:spec:width_spread``).
     - As the slow-corner row below.
   * - F2 A block bench hides the failure
     - comp_pulse's double-exponential pulse (no undershoot, 200 ps decay)
       flips the comparator at both slow corners where the chain's pulse
       (150 ps wide, -19 mV undershoot) does not.
     - medium
     - Block benches take the chain's pulse: open: this issue, Part A (no
       pending key: comp_pulse is a design-time bench that no row reads).
     - open: this issue, Part A.
   * - F3 Little margin in delay and width spread
     - Delay 407 ps and width spread 94 ps at tt_27 (rx tt_27) leave 10% and
       6% of margin; with a 70 mV pulse (35 um) they fall to 320 ps and 19 ps
       (the review of the first cut): the latch works near its regeneration
       limit at 60 mV.
     - medium
     - Stage budget at tt of 100 ps for the preamps, 120 ps for the
       comparator and 60 ps for the buffer, 400 ps at the slowest corner; rx
       prints each stage's arrival: open: this issue, Part A (design margins,
       not rows: no pending key).
     - open: this issue, Part A.
   * - F4 The trip follows the comparator's input common mode
     - 10.3 mV of hysteresis at ss_1v08_85 with res bcs (window 24 to 50 mV).
     - high
     - Trip set by current times rppd, shown at the chain's common mode and
       50 mV either side: open: this issue, Part A (``r1_cross_cases``).
     - Cross case as in R1: 10.3 mV. comp_hyst tt_27 with the input common
       mode at vdd - 0.25 V: ±27.9 mV, where the chain's trips at vdd - 0.30 V
       are near ±43 mV (design notes, "The comparator's trips move with its
       input common mode").
   * - F5 CI ran one configuration of two
     - CI ran ``signoff/aitrx.toml`` only, while ``signoff/aitrx_r1.toml`` also
       sat in ``signoff/``.
     - medium
     - ``make test`` runs ``signoff run`` whole on each configuration in
       ``signoff/`` but the ``*.limits.toml``, and ``.ci/run`` fails unless
       each one's verdict is SIGNOFF PASS or SIGNOFF OPEN (a missing verdict
       fails). The design-time configuration moved to
       ``design/aitrx_r1.toml``.
     - open: this issue, Part A (a clean-clone ``.ci/run``).
   * - F6 The specification's check rows were not locked
     - Typical main function, model agreement, logic bench, flow slack and
       violations were not in the lock.
     - medium
     - Locked now (the lock copied again). The rows not built yet are pending:
       ``aitrx:spec:model_delay_agreement``, ``aitrx:spec:flow_violations``,
       ``aitrx:spec:flow_slack_slow``, ``aitrx:spec:flow_slack_fast``.
     - ``signoff run`` compares the project's limits with the lock: open:
       this issue, Part A (a clean-clone ``.ci/run``).
   * - F7 The planted faults were not on the pending list
     - Two circuit faults, one layout fault and one logic fault were asked and
       not listed as pending.
     - medium
     - Built with their parts, listed until then: open: this issue, Part A
       (two circuit faults) and Part B (the layout fault); the logic fault is
       not in this issue. None of the four is on the pending list yet.
     - open: this issue, Parts A and B.
   * - Slow-corner no-flip (this issue, item 1)
     - As F1: at ss_1v08_m20 and ss_1v08_85 the comparator does not flip on
       the chain's pulse: 64 bit errors at 1 and 2 Gb/s, and at 25 um at
       ss_1v08_85; delay and width spread not measured.
     - high
     - open: this issue, Part A (``aitrx:spec:prbs_errors``,
       ``aitrx:spec:delay``, ``aitrx:spec:width_spread``,
       ``aitrx:spec:prbs_errors_25um``, ``stretch_prbs_errors_2g``).
     - ``signoff sim signoff/aitrx.toml hyst rx --corner
       ss_1v08_m20,ss_1v08_85,ff_1v32_m20`` (design notes, "Slow corners do
       not flip").
   * - Trip against common mode (this issue, item 3)
     - As F4 and R1's cross case: the comparator's trips follow its input
       common mode, which PA2's rppd load sets; 10.3 mV of hysteresis at
       ss_1v08_85 with res bcs.
     - high
     - open: this issue, Part A (``r1_cross_cases``).
     - open: this issue, Part A (comp_hyst at the chain's common mode and
       50 mV either side, at every corner). Today: the cross case as in R1.
   * - CI skipping a configuration (this issue, item 6)
     - As F5: the R1 cross-case configuration was never run by CI, so its
       missed case could not fail it.
     - medium
     - As F5. Cross cases that stay rows get a small configuration of their
       own in ``signoff/``, which CI then runs: open: this issue, Part A.
     - open: this issue, Part A (a clean-clone ``.ci/run``).

Not reached by any review and not yet checked here: noise, supply rejection,
start-up of the vbn filter, and the comparator's and PA2's mismatch at the corners.
