# aitrx datasheet

aitrx is the receiver of an inductively coupled wireless bus between chiplets, on IHP
SG13G2. It recovers 1.0 Gb/s NRZ from the pulses that a neighbour chiplet's
inverter-driven coil induces in a 500 um x 500 um two-turn receive coil. A test mode
injects pulses of either sign and finds the comparator's own trip points, for a
production tester that has no coil. The core uses sg13_lv MOS, rppd and cap_cmim only.

```
 Tx chiplet (bench only)                  aitrx_rx (analog core)
 PRBS -> inv_4 -> inv_16 -> Ltx ===k=== Lrx -> coilp/coiln -+- TERM (rppd, centre tap = vcm)
         ({vdd_tx})   to vdd_tx/2                           |
                                                            +-> PA1 -> p1p/p1n -> PA2 -> CMP -> BUF -> rxd
                                                                 ^        ^                         |
                                         ibias, en -> BIAS (vbn, vcm)     INJ <- inj_code[4:0],     |
                                                                          inj_pol, inj_fire, test_en|
                                                        aitrx_selftest (SystemVerilog) <-------------+
                                                        clk, rst_n, st_start, en -> st_done, code_rise, code_fall
```

- TERM: 140 ohm rppd across the coil; its centre tap sets the input common mode.
- PA1, PA2: resistively loaded, degenerated pairs. A cap_cmim across each one's
  degeneration lifts the pulse gain and leaves the DC gain, and so the hysteresis, set
  by rppd ratios.
- CMP: a pair with diode and cross-coupled PMOS loads (ratio 2.5). Its trips are set
  by the tail current and an rppd.
- BUF: differential to CMOS.
- BIAS: vbn for every tail, mirrored from the 50 uA bench current, and vcm. With en low
  it opens the ibias path and turns every tail and mirror off.
- INJ: a 5-bit differential cap_cmim array on PA1's outputs.
- aitrx_selftest: the controller; it runs the test mode.

No block has a feedback amplifier, and no block is self-biased. Every current is
mirrored from the bench current into ibias; there is no op-amp loop and no
common-mode feedback. The only feedback is the comparator's own cross-coupled load,
which is its hysteresis.

## Pins

aitrx_rx (`cells/aitrx_rx.spice`):

| Pin | Direction | Domain | Function |
|---|---|---|---|
| coilp, coiln | in | analog, vdd | the receive coil's two ends; the termination sits across them |
| rxd | out | CMOS, vdd | recovered NRZ data; designed for 20 fF |
| ibias | in | analog, vdd | 50 uA bias current (45 to 55 uA), into the bias diode; open while en is low |
| en | in | CMOS, vdd | 1: on; 0: off (see "Power-down") |
| inj_code4 .. inj_code0 | in | CMOS, vdd | injector code; change only while inj_fire is low |
| inj_pol | in | CMOS, vdd | 1: positive differential step (drives rxd high); 0: negative |
| inj_fire | in | CMOS, vdd | high: the step ramps in over about 3.6 ns; low: it returns 52 times slower |
| test_en | in | CMOS, vdd | 1: injector connected to PA1's outputs; 0: isolated, its bias off |
| vdd, vss | supply | | 1.08 to 1.32 V |

aitrx_selftest (`rtl/aitrx_selftest.sv`), in the vdd domain:

| Pin | Direction | Function |
|---|---|---|
| clk | in | test clock, 50 MHz |
| rst_n | in | asynchronous reset, active low; every output to 0 |
| st_start | in | one clock high starts a self-test |
| rxd | in | from aitrx_rx, through a two-flip-flop synchroniser |
| en | in | the receiver's en, through a two-flip-flop synchroniser; low stops a self-test |
| test_en, inj_code[4:0], inj_pol, inj_fire | out | to aitrx_rx |
| st_done | out | high from the end of a self-test to the next start |
| code_rise[4:0], code_fall[4:0] | out | trip codes; 0: that edge could not be measured |

## Operating conditions

| Quantity | Value |
|---|---|
| Supply vdd | 1.08 to 1.32 V, no trim |
| Temperature | -20 to 85 C |
| Bias current into ibias | 45 to 55 uA, 50 uA nominal, from a PMOS output whose current stops at vdd |
| en | high to receive; the first data transition at least 100 ns after en rises |
| Data | 1.0 Gb/s NRZ; one pulse per transition, either sign |
| Input pulse | at least 60 mV peak differential (the Tx coil 1.2 mm x 500 um at 50 um spacing) |
| Spacing | 25 to 50 um |
| Receive coil | 5.58 nH, 7.0 ohm (Q = 5 at 1 GHz), outside the core |
| rxd load | 20 fF |
| Test clock | 50 MHz |

Corners signed off: tt_27 (tt, 1.2 V, 27 C), ss_1v08_m20 (ss, 1.08 V, -20 C, res, cap
and hbt wcs), ss_1v08_85 (ss, 1.08 V, 85 C, wcs) and ff_1v32_m20 (ff, 1.32 V, -20 C).
The Tx chiplet's supply follows vdd at each corner.

## Test mode

The controller runs this sequence, in clocks of 20 ns:

1. On st_start it sets test_en, then waits 10 clocks.
2. For each edge, rising first (code_rise), then falling (code_fall), it searches 5
   bits from the MSB down. Each trial has two parts:
   - Reset: code 31 of the other sign, inj_fire high for 4 clocks. After 10 clocks
     low it reads rxd, which must show the reset state. If not, it fires the reset
     again, up to 4 times, and then gives the edge up (code 0).
   - Trial: the trial code of the edge's sign, inj_fire high for 4 clocks. At the
     fire's end it takes rxd through the synchroniser (rxd as it was about 40 ns
     after the ramp began), then waits 10 clocks low. The trial code is the largest
     code known not to flip, with the bit under test set.
3. It reports each edge's code as the smallest code that flips rxd, clears test_en
   and sets st_done.

A whole self-test takes 352 clocks (7.0 us) in the controller's Icarus bench.

Code map:

- Codes 1 to 16 inject c LSB, within 4%; above 16 the step compresses, and code 31
  injects about 23 LSB. The LSB is 3.04 mV at tt_27 (`injector_lsb`, inj_lsb bench on
  the macro) against a 3 mV design (design notes, "Injector and self-test").
- The full-scale step lasts 3.6 ns at half height and returns 52 times slower (187 ns).
  A full-scale reset leaves a return step of at most 1.41 mV at the input
  (`injector_return_step`).
- code_rise = c gives trip_hi at (c - 1/2) LSB; code_fall likewise gives -trip_lo.
- Hysteresis = (code_rise + code_fall - 1) LSB.

If en is low at st_start, or falls during a self-test, the search stops: both codes
read 0, test_en and inj_fire fall, and st_done is set. A receiver that is off holds rxd
low, which a trial would otherwise take for "not flipped".

The injector sits on PA1's outputs, so PA1's input offset cancels in the hysteresis.
The trip points reported by the codes do not include PA1's offset. Code 0 for an edge
means that code 31 (about 23 LSB) did not flip it, or that its reset did not hold.

## Power-down

With en low the receiver draws at most 0.122 uA from vdd and ibias together at the four
signed-off corners (the pd bench over its last 100 ns of 500, with the bias generator
left on); with fast transistors at 85 C the leakage exceeds this bound.
aitrx_bias opens the ibias path with a PMOS switch, so a shared generator's output rises
to vdd and its current stops; vbn, the PMOS mirror and vcm go to their rails, so every
tail is off. The injector's test_en is gated by en inside it, so it is isolated whatever
its pins do. rxd is below 0.1% of vdd from 1 ns after en falls, also when it was high
(powerdown_rxd). The coil's common mode follows vcm to
vss.

After en rises, vbn settles to 1% in 40 to 59 ns (the wake bench), most of it vcm's
1 pF charging from 50 uA. The comparator wakes in either state, so rxd is not defined
until the first data transition, which must come at least 100 ns after en rises. The
link's protocol starts with one transition. The woken bits then meet the same limits as
in steady operation (wakeup_errors, wakeup_delay, wakeup_width_spread).

## Results

Every row of the specification and the project's own rows, at every corner where the
row runs, from the clean-clone `.ci/run` named in the table's first line. The Netlist
column says what was simulated:
- aitrx_rx, extracted: the macro extracted whole by Magic from its layout (C only), the
  wiring between blocks included; the idle injector's parallel fingers are merged
  (`layout/reduce.py`), as LVS merges them;
- schematic: every block as drawn in `cells/`, for the offset row, whose view the
  specification names (`signoff/aitrx_schematic.toml`);
- model against extracted: the Verilog-A model against the same transistors;
- RTL (Icarus): the controller's bench;
- routed (ORFS): the controller after the stock flow.

Limits are the specification's; rows not in it are the project's own.

<!-- results: begin -->
Generated by doc/results.py from the clean-clone .ci/run at commit 088e485, 2026-12-23 (make test: signoff run on each configuration); do not edit by hand.

| Row | Limit | Unit | tt_27 | ss_1v08_m20 | ss_1v08_85 | ff_1v32_m20 | Netlist | Status |
|---|---|---|---|---|---|---|---|---|
| prbs_errors | at most 0 | bits | 0 | 0 | 0 | 0 | aitrx_rx, extracted | met |
| hysteresis | 24 to 50 | mV | 33.52 | 28.14 | 29.03 | 36.27 | aitrx_rx, extracted | met |
| offset_sigma | at most 3 | mV | 2.13 |  |  |  | aitrx_rx, extracted | met |
| delay | at most 450 | ps | 278.3 | 332.9 | 397.3 | 220 | aitrx_rx, extracted | met |
| width_spread | at most 100 | ps | 39.88 | 69.41 | 72.43 | 42.88 | aitrx_rx, extracted | met |
| supply_current | at most 2.2 | mA | 2.035 |  |  |  | aitrx_rx, extracted | met |
| selftest_hysteresis | at most 2 | LSB | 0.1836 |  |  |  | aitrx_rx, extracted | met |
| prbs_errors_2g | at most 0 | bits | 0 | 0 | 0 | 0 | aitrx_rx, extracted | met (stretch) |
| energy_2g | at most 1 | pJ/bit | 1.232 |  |  |  | aitrx_rx, extracted | missed (stretch) |
| prbs_errors_typical | at most 0 | bits | 0 |  |  |  | aitrx_rx, extracted | met |
| model_delay_agreement | at most 15 | % | 7.848 | 11.33 | 13.74 | 6.799 | model against extracted | met |
| logic_bench | at most 0 | cases | 0 |  |  |  | RTL (Icarus) | met |
| flow_violations | at most 0 | violations | 0 |  |  |  | routed (ORFS) | met |
| flow_slack_slow | at least 0 | ns | 0.2496 |  |  |  | routed (ORFS) | met |
| flow_slack_fast | at least 0 | ns | 0.0763 |  |  |  | routed (ORFS) | met |
| wakeup_errors | at most 0 | bits | 0 | 0 | 0 | 0 | aitrx_rx, extracted | met |
| wakeup_delay | at most 450 | ps | 276.5 | 337.6 | 399.4 | 215.5 | aitrx_rx, extracted | met |
| wakeup_width_spread | at most 100 | ps | 30.06 | 72.61 | 72.7 | 24.69 | aitrx_rx, extracted | met |
| powerdown_supply | at most 1 | uA | 0.05662 | 0.02105 | 0.1215 | 0.0407 | aitrx_rx, extracted | met |
| powerdown_rxd | at most 10 | % | 0.000801 | 0.006992 | 0.08562 | 5.978e-05 | aitrx_rx, extracted | met |
| bias_tolerance_errors | at most 0 | bits |  |  | 0 |  | aitrx_rx, extracted | met |
| bias_tolerance_delay | at most 450 | ps |  |  | 413.3 |  | aitrx_rx, extracted | met |
| bias_tolerance_width_spread | at most 100 | ps |  |  | 87.34 |  | aitrx_rx, extracted | met |
| current_density | at most 1 | of limit | 0.9194 | 0.7051 | 0.7193 | 0.983 | drawn wires, schematic currents | met |
| selftest_hold3 | at most 2 | LSB | 1.186 |  |  |  | aitrx_rx, extracted | met |
| model_delay_agreement_25um | at most 15 | % | 6.727 | 9.317 | 5.924 | 5.555 | model against extracted | met |
| model_hysteresis | 24 to 50 | mV | 33.84 | 28.39 | 29.27 | 36.69 | model, fitted on extracted | met |
| model_prbs15 | at most 0 | bits | 0 | 0 | 0 | 0 | model | met |
| prbs_errors_25um | at most 0 | bits | 0 | 0 | 0 | 0 | aitrx_rx, extracted | met |
| injector_lsb | 2.7 to 3.3 | mV | 3.046 |  |  |  | aitrx_rx, extracted | met |
| injector_return_step | at most 2.3 | mV | 1.378 | 0.7112 | 1.35 | 1.415 | aitrx_rx, extracted | met |
| preamp_bandwidth_pa1 | at least 3 | GHz | 3.606 | 3.708 | 3.371 | 3.859 | bias, PA1, injector and PA2 extracted alone, wire estimates | met |
| preamp_bandwidth_pa2 | at least 3 | GHz | 6.063 | 5.704 | 5.254 | 6.903 | bias, PA1, injector and PA2 extracted alone, wire estimates | met |
| prbs_errors_mismatch | at most 0 | bits |  |  | 0 |  | aitrx_rx, extracted | met |
| delay_mismatch | at most 450 | ps |  |  | 431 |  | aitrx_rx, extracted | met (stretch) |
| width_spread_mismatch | at most 100 | ps |  |  | 236.6 |  | aitrx_rx, extracted | missed (stretch) |
| hold_margin | at least 3 | mV | 11.14 | 9.148 | 8.487 |  | aitrx_rx, extracted | met |
| aitrx_schematic: offset_sigma | at most 3 | mV | 2.218 |  |  |  | schematic | met |
| aitrx_rx: wiring_balance | at most 5 | % | 2.26 | 2.26 | 2.26 | 2.26 | aitrx_rx, extracted | met |
| aitrx_term: rdiff | 110 to 170 | ohm | 141.3 | 152.6 | 151.3 | 131.5 | aitrx_term, extracted | met |
| aitrx_bias: unit_current | 40 to 55 | uA | 45.27 | 42.23 | 43.51 | 47.19 | aitrx_bias, extracted | met |
| aitrx_pa1: bandwidth | at least 3 | GHz | 3.333 | 3.384 | 3.141 | 3.547 | aitrx_pa1, extracted | met |
| aitrx_pa2: bandwidth | at least 3 | GHz | 4.734 | 5.29 | 4.25 | 5.301 | aitrx_pa2, extracted | met |
| aitrx_comp: hysteresis | 90 to 160 | mV | 122 | 119.5 | 90.18 | 141.2 | aitrx_comp, extracted | met |
| aitrx_buf: delay | at most 80 | ps | 172.4 | 260 | 227.3 | 131.6 | aitrx_buf, extracted | missed |
| aitrx_inj: load_off | at most 5 | fF | 3.975 | 3.993 | 4.035 | 3.934 | aitrx_inj, extracted | met |
<!-- results: end -->

## The Verilog-A model

`model/aitrx_rx.va` (OpenVAF) models the receiver. `model/aitrx_rx_model.spice` wires
it under the top's own name and ports, so that a bench runs it unchanged (test mode is
not modelled). It has two modules:

- aitrx_fe_va, the front end: the coil's load (rin, cin), then each preamplifier as
  gain, boost zero and pole, a tanh output limit, two poles and a right-half-plane zero.
- aitrx_cmp_va, the comparator and buffer: a latch state held in a ddt node,
  tl q' = tanh(beta q + u) - q, whose two states end at the trip points, then the
  buffer as two poles tb. The latch's delay comes from regeneration, so it falls with
  overdrive.

The model bench fits every parameter at each corner from the blocks' own simulations
(design notes, sections "Model" and "Figures that hold up"):
- the front end from the AC and DC of the whole receiver;
- the trips from the hyst deck on the transistors;
- the latch's tl and the buffer's tb from a block run of the transistor comparator and
  buffer, driven through PA2's load rppd by the fitted front end's pulses at the chain's
  50 and 25 um amplitudes.

It then judges the model on cases it was not fitted on: the rx bench (8 lead-in and 24
judged bits) with the model in place of the transistors, against the transistors, at
50 um (model_delay_agreement) and 25 um, and a 2^15-1 PRBS at four spacings, driven by
a Tx model fitted to the transistor Tx in the same bench. Its own hysteresis, from the
hyst deck on the model, is a row too; a model outside the specification's window is
judged no further. The table below comes from the same run as the results table.

In this run model_ac's operating point left the comparator at balance, not latched, at
every corner (a note in that bench's log; the drawn comparator is symmetric), so PA2 was
fitted with the comparator's load at balance. Its PA2 fit misses by 5.6 to 6.3% rms, and
its delay agrees within 13.7% at ss_1v08_85 against 15%, the least margin of the model's
rows. The model is faster than the transistors at every corner, most at ss_1v08_85 (343
against 397 ps at 50 um). At ff_1v32_m20 the transistor comparator flips before its
input's peak (52 ps on average over both amplitudes); the latch fit counts a model latch
that flips back on the undershoot as too fast (design notes, "The link over mismatch at
ss_1v08_85").

<!-- model: begin -->
Generated by doc/results.py from the clean-clone .ci/run at commit 088e485, 2026-12-23 (make test: signoff run on each configuration); do not edit by hand.

| Figure | tt_27 | ss_1v08_m20 | ss_1v08_85 | ff_1v32_m20 |
|---|---|---|---|---|
| trips at the input, transistors, mV | +16.8 / -16.8 | +14.1 / -14.1 | +14.5 / -14.5 | +18.1 / -18.1 |
| trips at the input, model, mV | +16.9 / -16.9 | +14.2 / -14.2 | +14.6 / -14.6 | +18.3 / -18.3 |
| hysteresis of the model, mV | 33.8 | 28.4 | 29.3 | 36.7 |
| a1, a2 | 2.15, 1.65 | 2.27, 1.78 | 1.95, 1.58 | 2.23, 1.69 |
| PA1 boost zero / pole, MHz | 122 / 228 | 101 / 200 | 101 / 178 | 150 / 291 |
| PA1 poles, GHz | 1.47, 8.0 | 1.38, 8.2 | 1.43, 7.4 | 1.52, 8.6 |
| PA2 boost zero / pole, MHz | 229 / 356 | 189 / 308 | 186 / 279 | 285 / 458 |
| fit error PA1 / PA2, % rms | 0.5 / 6.0 | 0.7 / 6.3 | 0.5 / 6.1 | 0.4 / 5.6 |
| block run: input peak to comparator / rxd, ps | -4 / 112 | -8 / 147 | 19 / 185 | -52 / 40 |
| latch tl / buffer tb, ps | 103 / 68 | 107 / 91 | 141 / 97 | 87 / 53 |
| Tx model's error, % of the drive's peak | 0.9 | 2.5 | 2.2 | 0.7 |
| delay at 50 um, model / transistors, ps | 254 / 275 | 295 / 333 | 343 / 397 | 205 / 220 |
| delay_error_pct | 7.8 | 11.3 | 13.7 | 6.8 |
| delay at 25 um, model / transistors, ps | 243 / 260 | 289 / 319 | 334 / 355 | 194 / 205 |
| delay_error_25um_pct | 6.7 | 9.3 | 5.9 | 5.6 |
| model delay at 31.5 / 42 um, ps | 247 / 251 | 292 / 293 | 334 / 339 | 198 / 201 |
| PRBS-15 errors at 25 / 31.5 / 42 / 50 um | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 | 0 / 0 / 0 / 0 |
| bench CPU time, min | 5.4 | 5.3 | 5.0 | 5.6 |
<!-- model: end -->

## Noise, an estimate

The front end's input-referred noise comes from `.noise`: coil, termination, PA1 and
PA2 with the comparator's input as a 25 fF estimate, over 10 MHz to 5 GHz. It is an
estimate, not a row. Run: `signoff sim signoff/aitrx.toml fe_noise --corner C`, core
extracted, at commit 0dbcc12.

| Corner | Input-referred rms, uV | At 1 GHz, nV/sqrt(Hz) | PA1's pair, share of the power |
|---|---|---|---|
| tt_27 | 290 | 3.14 | 47% |
| ss_1v08_m20 | 243 | 2.71 | 50% |
| ss_1v08_85 | 361 | 3.96 | 44% |
| ff_1v32_m20 | 252 | 2.71 | 48% |

At most 0.36 mV rms, the noise is an eighth of the 3 mV offset sigma that the
specification allows, and it does not set the hold margin.

## Bias settling

Run: `signoff sim signoff/aitrx.toml vbn_settle --corner tt_27,ss_1v08_85` (the whole
receiver), at commit 5f96ccd. vbn's filter (1 kohm, 0.5 pF: tau 0.5 ns, 320 MHz) settles as follows.

| Event | tt_27 | ss_1v08_85 (the slowest corner) |
|---|---|---|
| start-up, 50 uA switched on: vbn within 1% | 45.5 ns | 55.1 ns |
| start-up: vcm within 1% | 65.7 ns | 78.8 ns |
| a data pulse at 25 um: vbn's kick | 0.76 mV | 2.01 mV |
| the same: back within 1% of the tails' current, after the coil's peak | 0 ns | 0.29 ns |
| test_en rising: kick, then back within band | 3.61 mV, 22.7 ns | 3.04 mV, 22.8 ns |
| a code-31 fire: kick, then back within band | 2.16 mV, 15.1 ns | 2.08 mV, 5.4 ns |

A data pulse's kick is gone within the bit. The controller waits 200 ns after test_en
and after each fire. Start-up takes 45 to 55 ns, not a few filter time constants,
because the 50 uA also charges vcm's 1 pF and every gate on vbn.

## The macro

The receiver is delivered as one macro, `aitrx_rx`, drawn by `layout/aitrx_top.py` from
the drawn blocks (`make layout` writes `build/gds/aitrx_rx.gds` and its LEF abstract
`build/lef/aitrx_rx.lef`). The signal chain stands on one axis from the coil pins on the
lower edge to rxd on the upper one: termination, PA1, PA2, comparator and buffer. The
bias sits beside PA1's tail and the injector beside PA1's outputs. The p and n wiring
between blocks is mirrored about the axis. TopMetal2 straps carry vdd to a trunk along
the left edge and vss to one along the right edge.

![aitrx_rx](layout_aitrx_rx.png)

The outline is 265.77 x 355.49 um, 94 479 um2 (aitrx_rx.area_um2), with its origin at
the lower left corner. `signoff/aitrx_rx.toml` checks its DRC, LVS against the blocks'
schematics and the LEF abstract, and holds the extracted p and n capacitance of each
node of the chain within 5% (2.3% at most, on the coil pins). Figures from the
clean-clone `.ci/run` named in the results table.

Every pin is on metal at the outline, 1 um deep (the supply trunks 4 um wide over the
whole edge). x is measured from the left edge.

| Pin | Edge | Metal | Position |
|---|---|---|---|
| coilp | lower | Metal5 | x 63.46 to 64.46 |
| coiln | lower | Metal5 | x 68.66 to 69.66 |
| ibias | lower | Metal3 | x 195.47 to 195.85 |
| en | upper | Metal3 | x 61.04 to 61.42 |
| rxd | upper | Metal3 | x 72.72 to 73.10 |
| test_en | upper | Metal3 | x 184.43 to 184.81 |
| inj_pol | upper | Metal3 | x 185.28 to 185.66 |
| inj_code1 | upper | Metal3 | x 186.13 to 186.51 |
| inj_code3 | upper | Metal3 | x 186.93 to 187.31 |
| inj_code4 | upper | Metal3 | x 187.73 to 188.11 |
| inj_code2 | upper | Metal3 | x 188.53 to 188.91 |
| inj_code0 | upper | Metal3 | x 189.33 to 189.71 |
| inj_fire | upper | Metal3 | x 190.18 to 190.56 |
| vdd | left | TopMetal2 | x 0 to 4, the whole edge |
| vss | right | TopMetal2 | x 261.77 to 265.77, the whole edge |

The LEF obstructs every metal over the outline except the pin shapes. The coil's two
ends should reach coilp and coiln through equal wires.

## Drawn blocks

Each block is drawn by `layout/aitrx_core.py` and signed off alone (its configuration in
`signoff/`: DRC, LVS, C-only extraction and one row at the four corners). Figures from
the clean-clone `.ci/run` named in the results table; the p/n column is the largest
difference between the two sides of a differential node (`make pncap`).

| Block | Area | Own row | tt_27 / ss_1v08_m20 / ss_1v08_85 / ff_1v32_m20 | p/n |
|---|---|---|---|---|
| aitrx_term | 614 um2 | differential resistance, 110 to 170 ohm | 141 / 153 / 151 / 132 ohm | 0.0% |
| aitrx_bias | 7303 um2 | a tail unit's current, 40 to 55 uA | 45.3 / 42.2 / 43.5 / 47.2 uA | (none) |
| aitrx_pa1 | 8625 um2 | bandwidth with PA2 as load, at least 3 GHz | 3.33 / 3.38 / 3.14 / 3.55 GHz | 4.9% |
| aitrx_pa2 | 5654 um2 | bandwidth with the comparator as load, at least 3 GHz | 4.73 / 5.29 / 4.25 / 5.30 GHz | 1.3% |
| aitrx_comp | 4162 um2 | hysteresis at its input, 90 to 160 mV | 122 / 120 / 90.2 / 141 mV | 2.4% |
| aitrx_buf | 870 um2 | delay on the comparator's swing, at most 80 ps | 172 / 260 / 227 / 132 ps (missed) | 0.4% |
| aitrx_inj | 25114 um2 | load left on each PA1 output with test_en low, at most 5 fF | 3.98 / 3.99 / 4.04 / 3.93 fF | 1.7% |

Every device lies within 17.6 um of a ptap. Supplies and tails are drawn for the kit's DC
current density, at most 0.983 of it (the comparator's vdd strips at ff_1v32_m20).

## Plots

`doc/plots.py` makes each plot from the whole sign-off's run folders
(`make datasheet`). Each caption names the run and the commit.

![Hysteresis loop at three corners](hyst_loop.png)

![rx waveforms at tt_27 and ss_1v08_85](rx_waves.png)

![Model delay against spacing, beside the transistors'](model_delay.png)

Layouts of the drawn blocks (`make layout-png`, from `layout/aitrx_core.py`):

![Termination](layout_aitrx_term.png) ![Bias](layout_aitrx_bias.png) ![PA1](layout_aitrx_pa1.png)
![PA2](layout_aitrx_pa2.png) ![Comparator](layout_aitrx_comp.png) ![Buffer](layout_aitrx_buf.png)
![Injector](layout_aitrx_inj.png)

The controller after the stock OpenROAD flow (`make flow`; design notes, "Controller
flow"):

![aitrx_selftest](layout_aitrx_selftest.png)

## Not met

Every binding row is met at every corner, and every own row but one. `signoff/pending`
holds the rest, each item with its best figure:

- aitrx_buf's delay (the buffer's own row): 132 to 260 ps on the comparator's swing
  against the plan's 80 ps share; the receiver's delay row holds with it.
- energy_2g (stretch): 1.23 pJ/bit at 2 Gb/s against 1 pJ/bit. Five recorded attempts
  (design notes, "Speed per milliamp") found that PA2 and the comparator can give the
  rest only once the comparator's output wiring shrinks with its devices.
- width_spread_mismatch (stretch, printed): on the 16 mismatch samples of
  prbs_errors_mismatch at ss_1v08_85 the width spread reads 65 to 237 ps, ten samples over
  the 100 ps that the width-spread row sets for the nominal die (72 ps there). Every
  sample receives all 33 bits, and all 127 on the whole period (`make rx-mc`), with a
  60 mV pulse; at 57.5 mV one sample in 16 loses a bit, so the margin in pulse is under
  5% (design notes, "The link over mismatch at ss_1v08_85").
- Design target, not a row: 70 ps of width spread at every corner (72 ps at
  ss_1v08_85).
- The comparator's load drain strips carry 0.5 mA in a held state (ff_1v32_m20, 55 uA),
  3.1 times the kit's DC limit for a 0.16 um Metal1 strip; the current-density row
  judges the supplies and tails, which are within it (at most 0.983).
- The comparator's hysteresis at its own input moves by up to 73% when its input common
  mode is 50 mV off the chain's (comp_hyst). In the chain, where the common mode is set
  by PA2's loads, the hysteresis stays at 28.1 to 36.3 mV over the corners.

What was not run: the flow's own `make lvs` (it fails as installed), the kit's full DRC
deck on the controller (the flow's deck less its chip-level density rules was run),
mismatch at ff_1v32_m20, the link over mismatch at any corner but ss_1v08_85, the power-down with the test pins toggling, and a wake-up after
less than 30 ns off. The block benches preamp_ac, pa1_ac, pa2_ac, fe_noise and the model's
latch step still load the blocks with wire estimates (11 fF and 9 fF a side), against
about 10 and 6 fF that the macro extracts.
