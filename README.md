# aitrx: receiver of an inductively coupled wireless bus between chiplets (IHP SG13G2)

aitrx recovers 1.0 Gb/s NRZ from the pulses that a neighbour chiplet's
inverter-driven coil induces in a 500 um x 500 um two-turn receive coil, on IHP
SG13G2 (sg13_lv MOS, rppd, cap_cmim). A self-test injects pulses of either sign
through a 5-bit capacitor array and finds the comparator's own trip points, for a
production tester that has no coil. This is the first cut: every block is in
transistors and works at the typical corner; it is not drawn yet, and the slow
corners still fail (see "Status").

```
 Tx chiplet (bench only)                  aitrx_rx (analog core)
 PRBS -> inv_4 -> inv_16 -> Ltx ===k=== Lrx -> coilp/coiln -+- TERM (rppd, centre tap = vcm)
         ({vdd_tx})   to vdd_tx/2                           |
                                                            +-> PA1 -> p1p/p1n -> PA2 -> CMP -> BUF -> rxd
                                                                 ^        ^                         |
                                             ibias -> BIAS (vbn, vcm)     INJ <- inj_code[4:0],     |
                                                                          inj_pol, inj_fire, test_en|
                                                        aitrx_selftest (SystemVerilog) <-------------+
                                                        clk, rst_n, st_start -> st_done, code_rise, code_fall
```

## Results (first cut, to be replaced by this issue's clean-clone run)

From `signoff run signoff/aitrx.toml` as `make test` ran it in `.ci/run` on a clean
clone, 2026-12-20 (its build/signoff/aitrx/spec/table.md), on schematics with wire
estimates; nothing is extracted yet. Limits are the specification's; own rows are
the project's.

| Row | Limit | Worst over corners | Where | tt_27 | Status |
|---|---|---|---|---|---|
| prbs_errors, 127 bits at 1.0 Gb/s, 60 mV pulse | 0 bits | 64 | ss_1v08_m20, ss_1v08_85 | 0 | missed (slow corners) |
| hysteresis, input-referred | 24 to 50 mV | 24.76 | ss_1v08_85 | 29.71 | met |
| offset_sigma, 50 mismatch samples | at most 3 mV | 2.99 | tt_27 | 2.99 | met |
| delay, pulse peak to rxd at vdd/2 | at most 450 ps | not measured | ss corners (no flip) | 407 | missed (slow corners) |
| width_spread at 1.0 Gb/s | at most 100 ps | not measured | ss corners (no flip) | 94 | missed (slow corners) |
| supply_current at 1.0 Gb/s | at most 2.2 mA | 1.83 | tt_27 | 1.83 | met |
| selftest_hysteresis | within 2 LSB | 1.09 | tt_27 | 1.09 | met |
| prbs_errors_2g (stretch) | 0 bits | 64 | ss_1v08_85 | 0 | missed |
| energy_2g (stretch) | at most 1 pJ/bit | 1.106 | tt_27 | 1.106 | missed |
| own: prbs_errors_typical | 0 bits | 0 | tt_27 | 0 | met |
| own: prbs_errors_25um | 0 bits | 64 | ss_1v08_85 | 0 | missed |
| own: hold_margin, 50 samples | at least 3 mV | 5.24 | tt_27 sample 16 | | met |
| own: selftest_hold3 (trips near +3 / -27 mV) | within 2 LSB | 1.09 | tt_27 | 1.09 | met |
| own: selftest_bench (Icarus) | 0 failed | 0 | | | met |
| own: preamp_bandwidth_pa1, pa2 | at least 3 GHz | 5.16, 6.75 | ss_1v08_85 | 5.49, 7.59 | met |
| own: injector_lsb | 2.7 to 3.3 mV | 2.995 | tt_27 | 2.995 | met |
| own: injector_return_step | at most 2.3 mV | 1.84 | ss_1v08_85 | 1.75 | met |
| R1 cross case, slow hot with res bcs (not a locked corner, not in that run: `signoff sim design/aitrx_r1.toml hyst`) | 24 to 50 mV | 10.3 | ss_1v08_85_resbcs | | missed |

Further figures at tt_27 (rx): pulses 68.0 / 60.3 mV at the coil and 160 / 150 mV at
the comparator input (cmp_pulse_pos_mv, cmp_pulse_neg_mv); delay rise / fall 407 / 404 ps; k60 = 0.156. Hysteresis over
corners (hyst): 29.7, 26.1, 24.8, 32.1 mV at tt_27, ss_1v08_m20, ss_1v08_85,
ff_1v32_m20. Injector (inj_lsb, tt_27): 2.995 mV a code, code 31 = 89.8 mV, return
step 1.7 mV. Self-test (selftest, tt_27): codes 6 / 6, ramp hysteresis 29.7 mV.

## Use

Required tools: `signoff`, the project's sign-off command (only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in
`signoff/pending`); ngspice 45 with XSPICE d_cosim; Icarus Verilog 13; the IHP
SG13G2 kit under `$PDK_ROOT`; Python 3 with venv (numpy, scipy and pytest are
installed into `.venv` by the Makefile).

Set up and run the main job (a 2^7-1 PRBS through the coil pair at the typical corner):

    make rx CORNER=tt_27 RATE=1G

Run the tests (pytest, the controller's Icarus bench, then `signoff run` on each
configuration in `signoff/`, whole; it fails unless each ends SIGNOFF PASS or
SIGNOFF OPEN):

    make test

Other commands: `make hyst CORNER=ss_1v08_m20` (trip points and hysteresis),
`make mc` (50 fixed-seed mismatch samples), `make selftest` (the controller's Icarus
bench), `make rx ... SPACING=25` (the 25 um spacing). `make layout`, `make pex`,
`make flow`, `make model` and `make datasheet` fail with the pending row that names
them.

## Files

`cells/` one SPICE subcircuit a block (aitrx_term, aitrx_bias, aitrx_pa1, aitrx_pa2,
aitrx_inj, aitrx_comp, aitrx_buf, and the top aitrx_rx) · `rtl/aitrx_selftest.sv` ·
`tb/` its Icarus bench · `benches/` ngspice decks (rx, hyst, selftest with d_cosim,
preamp_ac, inj_lsb, and design-time decks) · `python/aitrx/` the link model
(`coil.py`), PRBS (`prbs.py`) and measurements (`measure.py`) · `tests/` pytest ·
`signoff/` the sign-off configurations (each run whole by CI), locked limits and the
pending list · `design/` design-time configurations, run by hand with `signoff sim`
(`aitrx_r1.toml`: the R1 cross corners) · `doc/` design notes (`design-notes.md`) and
the review table (`design_review.rst`) · `.ci/run` CI. `benches/link.inc` and
`benches/prbs7.inc` are generated (`make generated`) and committed with their
generators.

## Status

First cut (the issue "First cut of the whole aitrx receiver, working at the typical
corner"). Every binding row is met at tt_27 on schematics. At ss_1v08_m20 and
ss_1v08_85 the comparator does not flip on the chain's pulse, so bit errors, delay and
width spread fail there; layout, extraction, the Verilog-A model, the OpenROAD flow
and the datasheet are not built. `signoff/pending` lists each with its best figure.

CI (`.ci/run`) runs `make test`: pytest, the controller's Icarus bench (failing on
any failed case), then `signoff run` on each configuration in `signoff/` but the
locked `*.limits.toml`, each whole and logged apart. It fails unless every one ends
SIGNOFF PASS or SIGNOFF OPEN; a configuration with no verdict fails. The R1 cross
corners are a design-time configuration in `design/`, which CI does not run; their
missed case stands on the pending list (`r1_cross_cases`).
