# aitrx: receiver of an inductively coupled wireless bus between chiplets (IHP SG13G2)

aitrx recovers 1.0 Gb/s NRZ from the pulses that a neighbour chiplet's
inverter-driven coil induces in a 500 um x 500 um two-turn receive coil, on IHP
SG13G2 (sg13_lv MOS, rppd, cap_cmim). A self-test injects pulses of either sign
through a 5-bit capacitor array and finds the comparator's own trip points, for a
production tester that has no coil. Every binding row is met at the four locked
corners and over mismatch, with PA1, PA2 and the comparator drawn and extracted. A
Verilog-A model, fitted from the blocks at each corner, follows the transistors' delay
(see "Status" for what is not met).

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

The datasheet (`doc/datasheet.md`) has the pins, conditions, test mode, the model,
noise, bias settling and plots. Its results table, the same as below, comes from one
whole sign-off (`make signoff`, each configuration in `signoff/`), made into both files
by `make datasheet` (`doc/results.py`). "extracted": PA1, PA2 and the comparator
extracted by Magic from `layout/aitrx_core.py` (C only); the termination, bias,
injector and buffer, and the wiring between blocks (marked estimates), schematic.
Limits are the specification's; own rows are the project's. An empty cell is a corner
that the row does not run at.

<!-- results: begin -->
<!-- results: end -->

## Use

Required tools: `signoff`, the project's sign-off command (only a last line of
SIGNOFF PASS is signed off; SIGNOFF OPEN means all that failed is listed in
`signoff/pending`); ngspice 45 with XSPICE d_cosim; Icarus Verilog 13; KLayout (the
layout script and the kit's DRC), Magic and Netgen (extraction and LVS, through
signoff); OpenVAF (the Verilog-A model); Yosys, OpenROAD and the OpenROAD flow scripts
under `$FLOW_HOME` (the controller's flow); the IHP SG13G2 kit under `$PDK_ROOT`;
Python 3 with venv (numpy, scipy, matplotlib and pytest are installed into `.venv` by
the Makefile).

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
the stock OpenROAD flow: violations, and slack at the slow and fast Liberty corners),
`make model CORNER=tt_27` (the Verilog-A model fitted at the corner: its delay against
the transistors' at 50 and 25 um, and a 2^15-1 PRBS at 25 to 50 um), `make plots` (the
datasheet's plots from their own runs), `make datasheet RUN="..."` (the results table
here and in the datasheet, and the plots, from the last whole sign-off).

## Files

`cells/` one SPICE subcircuit a block (aitrx_term, aitrx_bias, aitrx_pa1, aitrx_pa2,
aitrx_inj, aitrx_comp, aitrx_buf, and the top aitrx_rx) · `layout/aitrx_core.py` the
klayout.db script that draws PA1, PA2 and the comparator with the kit's PCells, and
`layout/png.py` its pictures · `rtl/aitrx_selftest.sv` · `tb/` its Icarus bench ·
`flow/` its OpenROAD flow (`config.mk`, `constraint.sdc`, `run.sh`) ·
`model/` the Verilog-A model (`aitrx_rx.va`) and its wiring as aitrx_rx ·
`benches/` ngspice decks (rx, hyst, selftest with d_cosim, preamp_ac, inj_lsb, the
model bench's model_ac, model_cmp and model_prbs15, the drawn blocks' pa1_ac, pa2_ac
and comp_trip, and the design-time comp_hyst, fe_offset, fe_char, fe_noise and
vbn_settle) · `python/aitrx/` the link model (`coil.py`), PRBS (`prbs.py`),
measurements (`measure.py`), the model bench (`model.py`) and the noise and settling
posts (`noise.py`, `settle.py`) · `tests/` pytest and the planted faults (`tests/faults/`,
patches applied to a copy by signoff) · `signoff/` the sign-off configurations (each
run whole by CI: `aitrx.toml` for the receiver, one a drawn block), locked limits and
the pending list · `design/` a design-time configuration run by hand with `signoff sim`
(`aitrx_cross.toml`: the crossings of the specification's ranges) · `doc/` the
datasheet (`datasheet.md`), design notes (`design-notes.md`), the review table
(`design_review.rst`), the plots and layout pictures, and their generators
(`plots.py`, `results.py`) ·
`.ci/run` CI. `benches/link.inc` and `benches/prbs7.inc` are generated (`make
generated`) and committed with their generators; `doc/layout_*.png` are made by `make
layout-png`, but for `layout_aitrx_selftest.png`, the flow's GDS (design notes,
"Controller flow").

## Status

The whole specification is built: the receiver, with PA1, PA2 and the comparator
drawn and extracted; the self-test controller with its Icarus bench and reset test,
and its stock OpenROAD flow; the Verilog-A model; the planted faults; and the datasheet.
Every binding row is met at the four corners; offset and hold margin are met over 50
fixed-seed mismatch samples. `signoff/pending` lists what is not met, each item with
its best figure:
- the energy stretch row;
- the design margins set by the issue "Corners and mismatch closed, then PA1, PA2 and
  the comparator drawn and extracted", which are not rows: delay and width spread at
  ss_1v08_85, and supply at tt_27;
- the comparator's trip against its input common mode.

CI (`.ci/run`) runs `make test`: pytest, the controller's Icarus bench (failing on
any failed case), then `make layout` and `signoff run` on each configuration in
`signoff/` but the locked `*.limits.toml`, each whole and logged apart. It fails unless
every one ends SIGNOFF PASS or SIGNOFF OPEN; a configuration with no verdict fails.
