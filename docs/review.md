# Review table

The findings of the design review of the plan (R1 to R10, in "Design review of the
aitrx plan") and of the second review of the plan (cases 1 and 2 of the issue "Cases
from a second review of the plan"), each with the test or run that answers it here,
or marked open. Figures are schematic simulations; the runs are named as
`signoff sim signoff/aitrx.toml BENCH --corner C` unless said otherwise.

| Finding | What answers it here | State |
|---|---|---|
| R1 Hysteresis window across PVT | PA gains set by rppd ratios (PA1 735/163 ohm, PA2 1240/253 ohm); comparator trip set by tail current times a 430 ohm rppd. hyst at all four corners: 29.7 (tt_27), 26.1 (ss_1v08_m20), 24.8 (ss_1v08_85), 32.1 (ff_1v32_m20) mV; ratio ss_1v08_85 / ss_1v08_m20 = 0.95. Cross cases, run once from signoff/aitrx_r1.toml (`signoff sim signoff/aitrx_r1.toml hyst --corner ss_1v08_85_resbcs,ff_1v32_m20_reswcs`): 10.3 mV slow and hot with res bcs, 31.4 mV fast and cold with res wcs. | met at the four locked corners (24.8 mV is 0.8 mV inside the window); the slow, hot, res bcs cross case fails (`r1_cross_cases` in signoff/pending) |
| R2 Width spread counts the skew twice; Tx made it large | Tx returns Ltx to a vdd_tx/2 source (benches/rx.sp); rx prints delay_rise_ps, delay_fall_ps, pulse_pos_mv, pulse_neg_mv: 407 / 404 ps and 68.0 / 60.3 mV at tt_27, width_spread 94 ps | answered at tt_27; slow corners fail (no flip) |
| R3 Injector could not reach the trip codes | injector sized by charge, behind a PMOS series switch per side opened by test_en; benches/inj_lsb.sp sizes the LSB on the real receiver: 2.995 mV at tt_27, code 31 = 89.8 mV, 3.8 fF left on a PA1 output with test_en low; rx runs with test_en low | answered at tt_27 |
| R4 Preamp gain-bandwidth against its load | benches/preamp_ac.sp prints gain, -3 dB point, common modes and currents with PA2 and the injector as PA1's load (the comparator still a 25 fF estimate); rx prints the pulse at the comparator input (cmp_pulse_pos_mv, cmp_pulse_neg_mv) against its trips (about +-43 mV at its own input in the chain: 14.85 mV input-referred times the DC gain 2.88) | answered at tt_27: 160 / 150 mV against about 43 mV |
| R5 Reset return ramp pushed the trials | controller waits 10 clocks (floor 5) after each reset and trial, checks the reset and repeats it (at most 4 times); tb/ has a late-trip case (30 ns); selftest tt_27 gives codes 6 / 6, error 1.09 LSB | answered at tt_27 |
| R6 Ramp read at the source | hyst, mc and selftest read trips at v(coilp) - v(coiln) (the selftest ramp copy at its own input) | answered |
| R7 Unsigned hold margin | hold_margin_mv = min(trip_hi, -trip_lo), signed; tests/test_measure.py: trips +4 and +36 mV give -4 mV; trips in the wrong order are refused | answered |
| R8 Refusing on a missing crossing voids error counting | bit errors by sampling at bit centres after a lead-in latency; tests/test_measure.py: three flipped bits count three, a missed pulse is an error while delay and width refuse; the rx post script keeps bit_errors when it refuses delay | answered |
| R9 Tx current in supply_ma | Tx on its own `{vdd_tx}` source; supply_ma from the receiver's vdd, which also feeds the 50 uA bench current (benches/rx.sp) | answered |
| R10 Model check cost | the model is not built | open (`model` in signoff/pending) |
| Second review, 1: the reset's return flips a comparator with a 3 mV hold margin | injector return 51 times slower than the trial ramp (1.6 mV at code 31, inj_lsb tt_27), controller waits 10 clocks; tb/ case with trips +3 / -29 mV and a 40 times return reads 2 / 10; own row `selftest_hold3`: the transistor self-test with a 12.4 mV source in series with the coil (trips near +3 / -27 mV) | see the row's figure in the README's table |
| Second review, 2: the transistors never see the 25 um pulse | rx takes `spacing_um` (k = k60 * M(x) / M(50 um)); own row `prbs_errors_25um` at every corner; the model's delay check at 25 um waits for the model | transistor part answered (0 errors at tt_27 and ff_1v32_m20, 64 at ss_1v08_85); model part open (`model`) |

Not reached by either review and not yet checked here: noise, supply rejection,
start-up of the vbn filter (about 5 ns), and the comparator's and PA2's mismatch at the
corners.
