# aitrx: receiver of an inductively coupled wireless bus between chiplets (IHP SG13G2)

aitrx recovers 1.0 Gb/s NRZ from the pulses that a neighbour chiplet's
inverter-driven coil induces in a 500 um x 500 um two-turn receive coil, on IHP
SG13G2 (sg13_lv MOS, rppd, cap_cmim). A self-test injects pulses of either sign
through a 5-bit capacitor array and finds the comparator's own trip points, for a
production tester that has no coil. Every binding row is met at the four locked
corners and over mismatch, with PA1, PA2 and the comparator drawn and extracted; the
Verilog-A model and the datasheet are not built yet (see "Status").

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

## Results

From the clean-clone `.ci/run` of the issue "Corners and mismatch closed, then PA1,
PA2 and the comparator drawn and extracted", 2026-12-20: `signoff run
signoff/aitrx.toml` (build/signoff/aitrx/spec/table.md). PA1, PA2 and the comparator
are extracted by Magic from `layout/aitrx_core.py` (C only); the termination, bias,
injector and buffer, and the wiring between blocks (marked estimates), are schematic.
Limits are the specification's; own rows are the project's.

| Row | Limit | tt_27 | ss_1v08_m20 | ss_1v08_85 | ff_1v32_m20 | Status |
|---|---|---|---|---|---|---|
| prbs_errors, 127 bits at 1.0 Gb/s, 60 mV pulse | 0 bits | 0 | 0 | 0 | 0 | met |
| hysteresis, input-referred | 24 to 50 mV | 33.3 | 27.5 | 33.3 | 33.2 | met |
| offset_sigma, 50 mismatch samples | at most 3 mV | 2.18 | | | | met |
| delay, pulse peak to rxd at vdd/2 | at most 450 ps | 282 | 325 | 425 | 223 | met |
| width_spread at 1.0 Gb/s | at most 100 ps | 37 | 57 | 87 | 38 | met |
| supply_current at 1.0 Gb/s | at most 2.2 mA | 2.056 | | | | met |
| selftest_hysteresis | within 2 LSB | 0.09 | | | | met |
| prbs_errors_typical | 0 bits | 0 | | | | met |
| logic_bench (Icarus) | 0 failed | 0 | | | | met |
| prbs_errors_2g (stretch) | 0 bits | 0 | 0 | 0 | 0 | met |
| energy_2g (stretch) | at most 1 pJ/bit | 1.244 | | | | missed |
| model_delay_agreement | at most 15% | | | | | not built |
| flow_violations, flow_slack_slow, flow_slack_fast | 0, at least 0 ns | 0, 0.246, 0.075 (`make flow`, not yet in a whole run) | | | | met |
| own: prbs_errors_25um | 0 bits | 0 | 0 | 0 | 0 | met |
| own: hold_margin, 50 samples at tt_27 and ss_1v08_85 | at least 3 mV | 9.3 (least of both) | | | | met |
| own: selftest_hold3 (trips near +3 / -27 mV) | within 2 LSB | 0.09 | | | | met |
| own: preamp_bandwidth_pa1 | at least 3 GHz | 3.12 | 3.14 | 2.90 | 3.34 | missed |
| own: preamp_bandwidth_pa2 | at least 3 GHz | 6.69 | 6.30 | 5.82 | 7.60 | met |
| own: injector_lsb | 2.7 to 3.3 mV | 2.97 | | | | met |
| own: injector_return_step | at most 2.3 mV | 1.76 | 1.43 | 1.91 | 1.75 | met |

The drawn blocks, each by its own configuration in the same run (`signoff run
signoff/aitrx_pa1.toml` and the others): zero DRC errors and an LVS match for all three;
PA1's bandwidth with PA2 as its load 2.92 / 2.90 / 2.73 / 3.12 GHz (own row, 3 GHz:
missed); PA2's with the comparator 4.91 / 4.69 / 4.44 / 5.46 GHz (met); the
comparator's hysteresis at its own input 126.7 / 119.9 / 108.5 / 135.1 mV (own window
90 to 160 mV, met). Planted faults caught: the comparator's cross-coupled devices drawn
as its diodes and PA1's loads a third as long (hysteresis row), and a crossed gate in
PA1's common-centroid pair (LVS).

On the schematic (`signoff run signoff/aitrx.toml` at commit 26ffc3d, the same circuit
before the layout keys): delay 252 / 296 / 358 / 201 ps and width spread 25 / 53 / 44 /
29 ps; the extraction's cost is at the comparator's outputs. The crossings of the
specification's ranges (ff at 1.08 V and 85 C; ss at 85 C with res and cap bcs; ff at
-20 C with res and cap wcs) were run once from `design/aitrx_cross.toml` and are in the
design notes: hysteresis 27.9 to 35.8 mV, rx 0 errors at the slow, hot one.

## Use

Required tools: `signoff`, the project's sign-off command (only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in
`signoff/pending`); ngspice 45 with XSPICE d_cosim; Icarus Verilog 13; KLayout (the
layout script and the kit's DRC), Magic and Netgen (extraction and LVS, through
signoff); the IHP SG13G2 kit under `$PDK_ROOT`; Python 3 with venv (numpy, scipy and
pytest are installed into `.venv` by the Makefile).

Set up and run the main job (a 2^7-1 PRBS through the coil pair at the typical corner,
with the core drawn and extracted):

    make rx CORNER=tt_27 RATE=1G

Run the tests (pytest, the controller's Icarus bench, then `signoff run` on each
configuration in `signoff/`, whole; it fails unless each ends SIGNOFF PASS or
SIGNOFF OPEN):

    make test

Other commands: `make hyst CORNER=ss_1v08_m20` (trip points and hysteresis),
`make mc` (50 fixed-seed mismatch samples), `make selftest` (the controller's Icarus
bench), `make rx ... SPACING=25` (the 25 um spacing), `make layout` (build/gds/ from
`layout/aitrx_core.py`), `make pex` (each drawn block's DRC, LVS, extraction and row),
`make layout-png` (the layout pictures in `doc/`), `make flow` (the controller through
the stock OpenROAD flow: violations, and slack at the slow and fast Liberty corners).
`make model` and `make datasheet` fail with the pending row that names them.

## Files

`cells/` one SPICE subcircuit a block (aitrx_term, aitrx_bias, aitrx_pa1, aitrx_pa2,
aitrx_inj, aitrx_comp, aitrx_buf, and the top aitrx_rx) · `layout/aitrx_core.py` the
klayout.db script that draws PA1, PA2 and the comparator with the kit's PCells, and
`layout/png.py` its pictures · `rtl/aitrx_selftest.sv` · `tb/` its Icarus bench ·
`flow/` its OpenROAD flow (`config.mk`, `constraint.sdc`, `run.sh`) ·
`benches/` ngspice decks (rx, hyst, selftest with d_cosim, preamp_ac, inj_lsb, the
drawn blocks' pa1_ac, pa2_ac and comp_trip, and the design-time comp_hyst, fe_offset,
fe_char) · `python/aitrx/` the link model (`coil.py`), PRBS (`prbs.py`) and
measurements (`measure.py`) · `tests/` pytest and the planted faults (`tests/faults/`,
patches applied to a copy by signoff) · `signoff/` the sign-off configurations (each
run whole by CI: `aitrx.toml` for the receiver, one a drawn block), locked limits and
the pending list · `design/` a design-time configuration run by hand with `signoff sim`
(`aitrx_cross.toml`: the crossings of the specification's ranges) · `doc/` design notes
(`design-notes.md`), the review table (`design_review.rst`) and the layout pictures ·
`.ci/run` CI. `benches/link.inc` and `benches/prbs7.inc` are generated (`make
generated`) and committed with their generators; `doc/layout_*.png` are made by `make
layout-png`, but for `layout_aitrx_selftest.png`, the flow's GDS (design notes,
"Controller flow").

## Status

Corners closed and the core drawn (the issue "Corners and mismatch closed, then PA1,
PA2 and the comparator drawn and extracted"). Every binding row is met at the four
corners with PA1, PA2 and the comparator extracted; offset and hold margin over 50
fixed-seed mismatch samples. `signoff/pending` lists what is not met or not built,
each with its best figure: the project's own 3 GHz bandwidth budget for PA1, missed
once extracted; the energy stretch row; the issue's design targets missed at
ss_1v08_85 extracted (delay 425 against 400 ps, width spread 87 against 70 ps) and
supply (2.056 against 2.0 mA); the comparator's trip against its input common mode;
and the Verilog-A model, the logic fault and the datasheet, which are the next issue's.

CI (`.ci/run`) runs `make test`: pytest, the controller's Icarus bench (failing on
any failed case), then `make layout` and `signoff run` on each configuration in
`signoff/` but the locked `*.limits.toml`, each whole and logged apart. It fails unless
every one ends SIGNOFF PASS or SIGNOFF OPEN; a configuration with no verdict fails.
