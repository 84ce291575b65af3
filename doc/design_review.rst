Design review table
===================

The findings of the reviews of the aitrx design: the review of the plan (R1 to R10),
two cases read from the plan afterwards (the reset's return against a 3 mV hold margin,
and the 25 um pulse on the transistors), the review of the first cut (F1 to F7), three
cases met while closing the corners (the corner closure), the controller's reset test,
the review of the drawn core (D1 to D11), the review of the plan beyond the
specification (P1 to P5) and, of the review of the bank plan, the finding on the
power-down bench (B7). Each row gives the failing case, a severity, the fix or the
reason for none, and the test or run that answers it. A row not yet answered reads
"open" with its key on the pending list (``signoff/pending``).

Severity: high, a binding row fails or a check passes a circuit that fails;
medium, margin lost, a test that hides a failure, or a gap in the checks; low,
cost.

A run named by its bench and corner was run as ``signoff sim signoff/aitrx.toml
BENCH --corner C``. "The first cut's run" is the whole sign-off on a clean clone at the
end of the first cut, on schematics. "The corner closure's run" is the clean-clone
``.ci/run`` after the corners were closed and PA1, PA2 and the comparator drawn: those
three extracted (C only), the other blocks schematic. "The model's run" is the
clean-clone ``.ci/run`` at commit 66bc68a, once the model, the controller's reset test
and flow, and the datasheet were built. "The budgeted run" is the clean-clone
``.ci/run`` at commit 2c87b38, after the findings D1 to D4 and D9 to D11 were
answered, on the same views. "The drawn blocks' run" is the clean-clone ``.ci/run`` at
commit aff4742, with six of the seven blocks drawn and extracted. "The macro's run" is the
clean-clone ``.ci/run`` at commit 32db66b, with every block drawn and the receiver
simulated as one macro extracted whole. The crossings come from ``design/aitrx_cross.toml``; the
first cut's R1 cross cases came from a configuration then at ``signoff/aitrx_r1.toml``.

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
     - Preamp gains set by rppd ratios (PA1 899/163 ohm, PA2 1240/253 ohm);
       comparator trip set by tail current times rppd with a load ratio alpha of
       2.5; PA2's common-mode rppd holds the comparator's input at vdd - 0.35 V,
       where its pair and tails keep some Vds (design notes, "Corners and
       mismatch").
     - hyst, the corner closure's run: 33.3, 27.5, 33.3, 33.2 mV at tt_27, ss_1v08_m20,
       ss_1v08_85, ff_1v32_m20. Crossings (design notes, "Crossings"): 35.8 mV
       (ff, 1.08 V, 85 C), 27.9 mV (ss, 85 C, res and cap bcs; 10.3 mV in the
       first cut), 29.9 mV (ff, -20 C, res and cap wcs). The trip against common
       mode is in the row "Trip against common mode".
   * - R2 Width spread counts the rise/fall skew twice; the Tx made the skew
       large
     - Runs of ones measure n·UI + delta and runs of zeros n·UI - delta, so
       the spread is 2·delta + ISI: 110 to 140 ps against 100 with the plan's
       split. A Tx coil returned to ground gives peaks 3 to 5 times apart on
       the two edges (the review's estimate).
     - high
     - Ltx returned to a vdd_tx/2 source (``benches/rx.sp``); the buffer's mirror
       set for rise against fall; ISI at ss_1v08_85 cut by the chain's gain and
       the comparator's alpha (design notes, "Width spread 120 ps at
       ss_1v08_85").
     - rx prints delay_rise_ps, delay_fall_ps, pulse_pos_mv, pulse_neg_mv.
       the corner closure's run: width spread 37, 57, 87, 38 ps at the four corners (delta
       1 to 12 ps); the corner closure's 70 ps target is missed at ss_1v08_85
       (``margin_width_spread``).
   * - R3 The injector could not reach the trip codes
     - 15 fF a side ramped 1.2 V in 1 ns into PA1's 690 ohm load gives 12 mV
       at PA1's output, 1.7 to 3.3 LSB at the input; with trips near code 6 and a reset that
       needs 31, both searches end at 31 and the self-test reports about
       183 mV against 35 mV.
     - high
     - Array sized by charge, behind a PMOS series switch a side opened by
       ``test_en``; the LSB sized on the real receiver, again after PA1's gain
       change (design notes, "LSB 2.81 mV after PA1's gain change").
     - injector_lsb, the corner closure's run: 2.97 mV at tt_27; selftest_hysteresis 0.09 LSB
       (codes 6 / 6 against 33.3 mV).
   * - R4 Preamp gain-bandwidth against the capacitance on its output
     - PA2's input pair, drains, injector and wire put 105 to 195 fF on PA1's
       output; a gain of 2.45 at 3 GHz there needs a gm/Id of 24 to 45, beyond
       the lv NMOS. An exponential Tx pulse keeps 40 to 54% of its peak through
       two 3 GHz poles, so at ss_1v08_85 the trip is barely met.
     - high
     - Node capacitances in the budget; a cap_cmim across each preamp's
       degeneration lifts the pulse gain and leaves the DC gain (4 pF on PA1,
       0.7 pF on PA2 after the slow corners); rx prints the pulse at the
       comparator and each stage's arrival.
     - the corner closure's run: preamp_bandwidth_pa2 5.82 GHz or more (met);
       preamp_bandwidth_pa1 2.90 GHz at ss_1v08_85 with the core extracted
       (3.51 on the schematic): missed, pending (``aitrx:spec:preamp_bandwidth_pa1``,
       ``aitrx_pa1:spec:bandwidth``). The chain's own pulse: 0 bit errors at every
       corner, the pulse at the comparator 161 mV or more of either sign (rx).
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
     - tb/ late-trip case (30 ns); selftest, the corner closure's run: codes 6 / 6, error
       0.09 LSB; injector_return_step 1.91 mV at most.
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
     - The model bench (``python/aitrx/model.py``) in the whole sign-off at commit
       0dbcc12: 10.4 to 10.8 minutes of CPU a corner (its ``cpu_s``), of which two
       short transistor rx runs (8 + 40 bits) take about 2 minutes each and the
       PRBS-15 at four spacings in one run about 5. model_delay_agreement 0.03 to
       3.5%, model_prbs15 0 bits at the four corners. The budgeted run (D1, D10):
       6.9 to 8.0 CPU-minutes a corner, two transistor rx runs of 8 + 24 bits 3.3
       and the PRBS-15 on a fitted Tx model 2.6 at tt_27; model_prbs15 0 bits.
   * - Reset return against a 3 mV hold margin
     - With trips near +3 and -27 mV (a 3 mV hold margin), a return step of
       more than 3 mV flips the comparator out of its reset state before the
       trial, and the search reads wrong codes.
     - medium
     - Injector return 51 times slower than the trial ramp; the controller
       waits 10 clocks.
     - tb/ case with trips +3 / -29 mV and a 40 times return reads 2 / 10.
       Own rows, the corner closure's run: selftest_hold3 0.09 LSB (codes 2 / 10);
       injector_return_step 1.43 to 1.91 mV.
   * - The transistors never see the 25 um pulse
     - Only the model runs at 25 um, so the largest pulse (overdrive and
       ringing) never reaches the transistors.
     - medium
     - rx takes ``spacing_um`` (k = k60·M(x) / M(50 um)); own row
       prbs_errors_25um at every corner. The model's delay at 25 um, fitted at
       50 um and not refitted, against a short transistor rx at 25 um: own row
       model_delay_agreement_25um (at most 15%).
     - prbs_errors_25um, the corner closure's run: 0 bits at the four corners. model_delay_agreement_25um in the whole sign-off at commit
       0dbcc12: 0.8 to 10.2% (10.2% at ss_1v08_85).
   * - F1 rxd never moves at the slow corners
     - At ss_1v08_m20 and ss_1v08_85 the comparator's low output sits at
       0.22 V, so its pair and tail are in triode, and a 178 mV pulse (four
       times the trip) brings cp and cn within 15 mV before they fall back
       (the review of the first cut, on rx at ss_1v08_m20 with the comparator
       nodes saved).
     - high
     - Cause confirmed, and the undershoot of PA1's boost found to meet the latch
       halfway. Fixed by the pulse and the common mode, not by a clamp: a clamped
       or limited swing (bleeders, resistors, wider loads) lost the hysteresis or
       the flip in every attempt (design notes, "Comparator attempts that did not
       serve"). PA1's boost 4 pF, PA2's 0.7 pF and its common-mode rppd, 8 tail
       units a side, alpha 2.5. The low output still leaves the pair in triode at
       the slow corners.
     - As the slow-corner row below.
   * - F2 A block bench hides the failure
     - comp_pulse's double-exponential pulse (no undershoot, 200 ps decay)
       flips the comparator at both slow corners where the chain's pulse
       (150 ps wide, -19 mV undershoot) does not.
     - medium
     - comp_pulse retired; the comparator is judged on the chain's own pulse, in
       rx (which prints arrival_pa2_ps and arrival_cmp_ps) and, while designing,
       on PA2's output recorded in an rx run (design notes, "Corners and
       mismatch").
     - rx, the corner closure's run: the comparator crosses 174, 187, 255 and 138 ps after the
       coil pulse's peak at the four corners.
   * - F3 Little margin in delay and width spread
     - Delay 407 ps and width spread 94 ps at tt_27 (rx tt_27) leave 10% and
       6% of margin; with a 70 mV pulse (35 um) they fall to 320 ps and 19 ps
       (the review of the first cut): the latch works near its regeneration
       limit at 60 mV.
     - medium
     - Stage budget (preamps 100 ps, comparator 120 ps, buffer 60 ps at tt;
       400 ps at the slowest corner); rx prints each stage's arrival.
     - rx, the corner closure's run: delay 282 ps at tt_27 (target 300, met) and 425 ps at
       ss_1v08_85 (target 400: missed, ``margin_delay``; 358 ps on the
       schematic); width spread 37 and 87 ps. At tt_27 the comparator crosses
       174 ps after the coil's peak and the buffer takes 108 ps more.
   * - F4 The trip follows the comparator's input common mode
     - 10.3 mV of hysteresis at ss_1v08_85 with res bcs (window 24 to 50 mV).
     - high
     - As "Trip against common mode" below.
     - As that row.
   * - F5 CI ran one configuration of two
     - CI ran ``signoff/aitrx.toml`` only, while ``signoff/aitrx_r1.toml`` also
       sat in ``signoff/``.
     - medium
     - ``make test`` runs ``signoff run`` whole on each configuration in
       ``signoff/`` but the ``*.limits.toml``, and ``.ci/run`` fails unless
       each one's verdict is SIGNOFF PASS or SIGNOFF OPEN (a missing verdict
       fails). Design-time configurations live in ``design/``.
     - the corner closure's run: four configurations (the receiver and three drawn blocks),
       each with its verdict.
   * - F6 The specification's check rows were not locked
     - Typical main function, model agreement, logic bench, flow slack and
       violations were not in the lock.
     - medium
     - Locked now (the lock copied again; the own rows prbs_errors_typical and
       selftest_bench removed). Built since: the model bench
       (model_delay_agreement), the reset test (logic_bench) and the flow bench
       (flow_violations, flow_slack_slow, flow_slack_fast).
     - The lock check of the corner closure's run; prbs_errors_typical 0 bits and logic_bench
       0 failed there. In the whole sign-off at commit 0dbcc12: model_delay_agreement
       0.03 to 3.5%; logic_bench 0 of 15 cases failed; flow_violations 0,
       flow_slack_slow 0.246 ns, flow_slack_fast 0.075 ns.
   * - F7 The planted faults were not on the pending list
     - Two circuit faults, one layout fault and one logic fault were asked and
       not listed as pending.
     - medium
     - Built: ``tests/cases/faults/comp_alpha_one.patch`` (the comparator's cross-coupled
       devices as wide as its diodes) and ``pa1_load_short.patch`` (PA1's loads a
       third as long), each in netlist and layout script, against the hysteresis
       row; ``pa1_cc_cross.patch`` (a crossed gate in PA1's common-centroid pair)
       against LVS. The logic part: ``selftest_wrong_half.patch`` (the controller's
       binary search keeps the wrong half: r takes the trial code when the trial
       flipped, not when it did not) against logic_bench. The model's:
       ``comp_alpha_one.patch`` again, through the model bench's fit, against
       model_prbs15 (``model_comp_alpha_one``); since D10 against the model's own
       hysteresis, model_hysteresis, which the fit decides.
     - The faults check of the corner closure's run: all three caught.
       The faults check of the model's run: pa1_load_short,
       selftest_wrong_half (logic_bench 14 of 15 cases failed; only the power-up reset
       case, which runs no search, passes) and model_comp_alpha_one (model_prbs15
       114688 to 122876 bits) caught; comp_alpha_one's build failed, as two faults'
       layout builds raced on the kit's PCell temp file (design notes, "Model"). After
       the fix, ``signoff run signoff/aitrx.toml --only faults`` on a clean clone at
       commit f7f02e2: the three layout builds ran clean, and comp_alpha_one (hysteresis
       0.07 to 0.26 mV), pa1_load_short and selftest_wrong_half were caught.
       pa1_cc_cross caught in the model's run's ``signoff run
       signoff/aitrx_pa1.toml``. The budgeted run: comp_alpha_one (hysteresis 0.06 to 0.26 mV), pa1_load_short (80 to 103 mV), model_comp_alpha_one (model_hysteresis 0.05 to 0.22 mV) and selftest_wrong_half (14 of 15 cases failed) caught; pa1_cc_cross caught by LVS.
   * - Slow corners do not flip (the corner closure)
     - As F1: at ss_1v08_m20 and ss_1v08_85 the comparator does not flip on
       the chain's pulse: 64 bit errors at 1 and 2 Gb/s, and at 25 um at
       ss_1v08_85; delay and width spread not measured.
     - high
     - As F1 (design notes, "Slow corners do not flip: the cause", "Slow
       corners: the fix").
     - the corner closure's run, core extracted: prbs_errors, prbs_errors_25um and
       prbs_errors_2g 0 bits at the four corners; delay 425 ps and width spread
       87 ps at worst (ss_1v08_85).
   * - Trip against common mode (the corner closure)
     - As F4 and R1's cross case: the comparator's trips follow its input
       common mode, which PA2's rppd load sets; 10.3 mV of hysteresis at
       ss_1v08_85 with res bcs.
     - high
     - Partly answered: the comparator's input at vdd - 0.35 V (PA2's common-mode
       rppd) and alpha 2.5; the chain holds its hysteresis at every corner and
       crossing. 50 mV above the chain's common mode the comparator's own
       hysteresis still falls (pair towards triode): listed, ``margin_trip_common_mode``.
     - comp_hyst at the chain's common mode, 50 mV below and above: 127 / 135 /
       109, 120 / 114 / 111, 109 / 117 / 80, 136 / 140 / 126 mV at tt_27,
       ss_1v08_m20, ss_1v08_85, ff_1v32_m20 (``signoff sim signoff/aitrx.toml
       comp_hyst --corner ...``); the crossings' hyst 27.9 to 35.8 mV.
   * - CI skipping a configuration (the corner closure)
     - As F5: the R1 cross-case configuration was never run by CI, so its
       missed case could not fail it.
     - medium
     - As F5. The crossings now pass and stay a design-time configuration
       (``design/aitrx_cross.toml``), run once and recorded; none is kept as a row.
     - As F5.
   * - Controller reset test
     - Every case of the controller's bench started from a reset with known
       inputs, and no case looked for unknown outputs: a register left out of the
       asynchronous reset, a reset that waits for a clock, or an output fed from
       the synchroniser while idle would pass.
     - medium
     - Four reset cases in ``tb/tb_aitrx_selftest.sv``: the power-up reset with
       st_start and rxd at X, release with 20 idle clocks and a start, a reset 5 ns
       into a trial fire of the falling search, and rxd at X while idle. Outputs are
       checked at their reset values 1 ns after rst_n falls (no clock edge between)
       and over 5 clocks of reset, and no output may be unknown from the first reset
       on, in every case. No RTL bug found.
     - ``make selftest`` and ``signoff sim signoff/aitrx.toml tb_selftest``:
       15 passed, 0 failed. Scratch copies of the RTL, each with one change and the
       bench run by ``make -s -C tb``: code_fall out of the reset, 4 reset cases
       miss; the reset made synchronous, 2; inj_fire out of the reset, 3; inj_pol
       taken from the synchroniser while idle, 1 (rxd at X while idle).
   * - D1 The model's delay agreed by construction
     - The latch's tl and the buffer's tb were bisected until the model reproduced
       the transistors' delays on the lead-in of the same 50 um rx run on which
       model_delay_agreement was then judged (0.1 to 3.5%); the one case not
       fitted, 25 um, read 10.3% at ss_1v08_85.
     - high
     - tl and tb come from a block run of the transistor comparator and buffer
       (``benches/model_latch.sp``): the fitted front end, less PA2's output pole,
       drives them through two rppd of PA2's load, at the chain's 50 and 25 um
       amplitudes at the comparator's input; the model comparator alone is
       bisected to their mean delays. The rx runs that judge the model (8 lead-in
       and 24 judged bits) are not used by the fit (design notes, "Figures that
       hold up").
     - The budgeted run: model_delay_agreement 3.0 / 6.2 / 11.5 / 6.0 %,
       model_delay_agreement_25um 2.0 / 4.7 / 2.5 / 3.3 % at tt_27, ss_1v08_m20, ss_1v08_85,
       ff_1v32_m20.
   * - D2 Offset read on the extracted netlist
     - Magic extracts each finger of PA1's pair as its own device, and the kit
       draws its area-free dl and dw mismatch once an instance, so the extracted
       offset reads low: 2.16 mV signed off against 2.43 mV on the schematic.
     - high
     - ``signoff/aitrx_schematic.toml`` (the cells with no layout keys) includes
       the locked ``signoff/aitrx_schematic.limits.toml`` with the offset row, 50
       samples at tt_27; the receiver's extracted offset row stays beside it.
     - The budgeted run: offset_sigma 2.43 mV on the schematic
       (``aitrx_schematic``), 2.16 mV extracted (``aitrx``).
   * - D3 A glitch between two sample points was no error
     - rx sampled rxd once a bit and took each edge's first crossing, so a runt or
       a double toggle between samples read as 0 errors.
     - high
     - ``aitrx.measure.bit_errors`` also counts rxd's crossings between each
       sample point and the one before, beyond the one that a change of the
       sampled level needs; each extra crossing is a bit error. rx prints
       sampled_errors and extra_crossings beside bit_errors; the PRBS-15 count is
       the same function.
     - ``tests/test_measure.py``: a runt between two samples counts 2, a double
       toggle at an edge 2, a runt that stays short of mid-supply 0;
       ``tests/test_model.py``: a runt in a PRBS-15 counts 2. The budgeted run:
       extra_crossings 0 in every rx run.
   * - D4 Hold margin not run where the hysteresis is smallest
     - hold_margin ran at tt_27 and ss_1v08_85, but the smallest hysteresis is at
       ss_1v08_m20 (28.7 against 34.4 mV).
     - medium
     - The row runs at tt_27, ss_1v08_m20 and ss_1v08_85, 50 samples each.
     - The budgeted run: hold_margin 9.75 / 8.14 / 9.90 (tt_27 / ss_1v08_m20 / ss_1v08_85) mV at the least sample.
   * - D5 The drawn differential wiring is not symmetric
     - Latch outputs 11.9 against 10.2 fF, PA1 outputs 6.3 against 5.0 fF, PA1's
       outp 1.07 fF to its tail against 0.12 fF, each boost cap's bottom plate on
       one side, PA2's and the comparator's pairs A B A B.
     - medium
     - Each pair's p net takes the left channel and its n net the mirrored slot on
       the right, with tracks of equal length; A B B A for PA2's and the
       comparator's pairs, the comparator's tails A B over B A in two rows; each
       boost cap in two halves connected anti-parallel; dummies' gates tied to
       their own strips. ``make pncap`` prints every differential node's p and n
       capacitance side by side and fails above 5%.
     - The drawn blocks' run (``make pncap``): at most 4.9% apart (PA1's cascode
       nodes 23.7 / 24.9 fF); outputs PA1 5.09 / 5.32, PA2 6.84 / 6.93, comparator
       12.86 / 12.85 fF; PA1's s1 / s2 65.2 / 65.1 fF.
   * - D6 Currents through narrow stubs and single vias
     - PA2's 0.46 mA through one 0.16 um Metal1 stub (2.9 mA/um against the
       kit's 1 mA/um) and single vias.
     - medium
     - Supplies and tails drawn 0.8 um wide with 2 x 2 via arrays, resistor
       stubs carrying current 0.8 um wide, the comparator's load sources 0.26 um.
       The density bench (own row current_density) holds every wire and via of
       vdd, vss, the tails, ptop, s1 and s2 to the kit's limits, with the
       devices' currents at rest and 55 uA of bias. The comparator's drain strips
       (0.5 mA in a held state) are listed (``layout_comparator_drain_density``).
     - The drawn blocks' run: current_density at most 0.963 of the limit
       (the comparator's vdd strips at ff_1v32_m20), 0.706 to 0.899 elsewhere.
   * - D7 Devices far from a substrate tap
     - 35.5 um2 of PA1's pair row lies more than 20 um from a ptap (the kit's
       rule LU.b).
     - medium
     - A ptap bar under every NMOS row or pair of rows; the layout script
       measures each device's distance to the nearest ptap and stops above 20 um.
     - ``make layout``: farthest 17.6 um (PA2), 12.8 um in PA1.
   * - D8 Resistor rows without dummies
     - PA1's rows read rl1 rl2 rs1 rs2 with one open edge each on rl1 and rs2;
       1% of load mismatch is about 1.1 mV at the input.
     - medium
     - Rows D rl1 rs1 rs2 rl2 D (PA2 D rl1 rs1 rcm rs2 rl2 D, the comparator's
       degeneration in two halves D rd1 rd2 D, the termination D xrp xrn D), the
       dummies of the loads' size with both ends on vss.
     - The drawn blocks' run: DRC and LVS clean in all six block configurations;
       offset_sigma 2.08 mV extracted, 2.00 mV on the schematic (2.25 and
       2.31 mV before).
   * - D9 Block decks without the top's wire loads
     - preamp_ac and pa1_ac left out the 11 fF a side of PA1-to-PA2 wiring that
       the top carries; with it PA1's bandwidth at ss_1v08_85 falls.
     - medium
     - preamp_ac and pa1_ac carry 11 fF a side on PA1's outputs, preamp_ac and
       pa2_ac 9 fF a side on PA2's, as ``cells/aitrx_rx.spice`` does.
     - The budgeted run at ss_1v08_85: preamp_bandwidth_pa1 3.25 GHz (3.52
       before), aitrx_pa1's bandwidth 3.02 GHz (3.31 before), aitrx_pa2's
       3.86 GHz (4.51 before). The macro's extraction puts about 10 and 6 fF a
       side of wiring on those nodes; the receiver's rows now run on it.
   * - D10 CI past its time
     - 45 minutes on 8 cores against an aim of 30, about 172 CPU-minutes; the
       model fault alone 46 CPU-minutes.
     - low
     - Each bench's CPU time measured (design notes, "Sign-off cost"); the model
       bench's transistor comparisons at 8 + 24 bits, its PRBS-15 on a Tx model
       fitted in the same bench; its fault aimed at the model's own hysteresis
       (model_hysteresis), which a model outside the specification's window stops
       the bench at; mc on a ramp of the hyst slope over +-35 mV; the own rows reordered so that the self-test and model runs start first.
     - The budgeted run: 209 CPU-minutes for the whole ``.ci/run`` (``/usr/bin/time``), 210 by the run folders; 29.3 minutes on 8 cores; the model bench 6.9 to 8.0 CPU-minutes a corner against about 4.5 asked (pending, ``budget_model_bench``); the model fault 2.9 CPU-minutes.
   * - D11 Project files named issues and a review's sessions
     - README's status, the pending list and this table referred to issues by
       title.
     - low
     - Things are named by the design (the corner closure, the drawn core, design
       targets); the planted faults moved to ``tests/cases/faults/``.
     - ``git grep -i issue`` finds no project file that names one.
   * - P1 The CPU budget was past CI's time on 2 cores
     - The first budget came to about 258 CPU-minutes with the model bench at its
       measured 9.6 to 11.1 a corner rerun by its fault: 129 minutes on 2 cores.
     - low
     - As D10; 220 CPU-minutes in all.
     - As D10.
   * - P2 The named energy candidates were too small
     - The comparator's tails and vcm give 0.15 to 0.24 mA within the delay
       margin at ss_1v08_85, against the 0.40 mA that 1 pJ/bit needs.
     - medium
     - The buffer first. A first stage with no static current was 28 ps faster at
       ss_1v08_85 for 0.12 mA less, but oscillated with both latch outputs low
       (undone); the static stage at 3 um is kept, 0.06 mA less. PA2 on 7 units,
       the comparator on 6 a side and both together reach 1.05 pJ/bit on the
       schematic but fail the width spread at ss_1v08_85 with the comparator's
       output wiring counted (undone). The energy row stays pending with its best
       figure.
     - Design notes, "Speed per milliamp", energy attempts 1 to 5: rx at the four
       corners, commit 31bdb9f, 1.204 pJ/bit at 2 Gb/s; attempts 2 to 4 on the
       schematic with a 10 fF a side wiring case at ss_1v08_85.
   * - P3 Wake-up judged by bit errors alone
     - A front end at 90% of its gain 100 ns after wake-up gives about 465 ps of
       delay and still 0 errors.
     - medium
     - The wake bench samples the 32 woken bits with the latency of the lead-in
       taken before en fell, and holds them to the delay and width-spread limits
       (own rows wakeup_errors, wakeup_delay, wakeup_width_spread at every
       corner).
     - wake at the four corners, commit 31bdb9f: 0 errors, 285 / 344 / 426 /
       218 ps, spread 22 / 62 / 69 / 13 ps; pytest ``test_wake.py``, a woken
       latency of 900 ps against a steady 350 ps (and the reverse) counts errors.
   * - P4 en falling during a self-test
     - rxd held low reads as "not flipped": a true code 10 reports a valid-looking
       17.
     - medium
     - The controller takes en through a two-flip-flop synchroniser; en falling
       during a search, or low at st_start, ends it with both codes 0 and
       st_done set, inj_fire low and test_en cleared.
     - The controller's Icarus bench, five new cases (en falling in each search,
       st_start with en low, a normal search after, en low through reset): 20 of
       20 pass, the planted fault fails 17; the flow reruns with 0 violations.
   * - P5 The power-down bench gated its own bias source
     - The supply row read zero by construction, and an rxd high when en falls
       fails "below 10% throughout".
     - medium
     - aitrx_bias opens the ibias path itself with a PMOS switch; the pd and wake
       benches feed ibias from a PMOS mirror output on its own supply, left on;
       the pd bench starts with rxd high and judges it from 1 ns after en falls.
     - pd at the four corners, commit 31bdb9f: 0.02 to 0.12 uA with en low, rxd
       at most 0.001% of vdd (own rows powerdown_supply, powerdown_rxd).
   * - B7 The power-down bench's ideal source could not stop
     - With the ibias path open, an ideal 50 uA source drives ibias up until a
       junction conducts, and its current still flows.
     - medium
     - As P5: the benches' generator is a PMOS output from vdd, whose current
       stops as ibias reaches vdd. Its 40 um / 0.5 um size keeps it saturated at
       ss_1v08_m20.
     - pd and wake at the four corners: the generator gives 48.9 to 52.5 uA
       while on.
   * - Link over mismatch at ss_1v08_85
     - Three of 16 dice lost bits.
     - high
     - PA2's boost 1.4 pF, comparator loads 0.8 times, degeneration 261 ohm, PA2 pair 22 um.
     - rx_mc: 0 errors on 16 samples (clean-clone .ci/run at commit 088e485).
   * - Statements wider than their runs
     - Power-down current, rxd after en falls, the code map and "over mismatch" claimed more than was run.
     - low
     - Each narrowed to what the runs show.
     - pd, inj_lsb, mc and rx_mc, clean-clone .ci/run at commit 088e485.

Not reached by any review and not yet checked here: noise, supply rejection, the
start-up of the vbn filter and mismatch at ff_1v32_m20.
