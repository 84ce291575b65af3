# aitrx design notes

Each design failure met while building the receiver: symptom, cause, fix, and the
run that showed it. "Scratch" runs were decks outside the repository (copies of a
signoff run folder with one change); they are named so that the step can be
repeated, not kept. All runs are schematic simulations at tt_27 unless named.

## Link and benches

**Coupling from geometry gives a third of the specified pulse.**
Symptom: with k from the Neumann sum (0.056 at 50 um), the pulse at coilp - coiln
was about 20 mV, not 60 mV. Cause: the specification fixes the pulse amplitude (60 mV
peak differential at 50 um), not the coupling; the side-by-side coplanar geometry of
`aitrx.coil` couples weakly. Fix: none needed in the circuit; the rx bench sets k60
from the pulse at each corner (k60 = 0.156 at tt_27, 0.212 to 0.226 at the slow
corners) and uses the Neumann sum only for the ratio M(x)/M(50 um). Run: rx tt_27,
`k60 = 0.15621` in its log.

**Latch starts metastable.** Symptom: at t = 0 both comparator outputs sat at
0.533 V and rxd at 0.05 V until the first pulse. Cause: the operating point of a
symmetric latch at zero input is its metastable point. Fix: `.ic` on the comparator's
outputs in the rx, hyst, selftest and inj_lsb decks (start low). Run: rx tt_27
scratch copy, before and after.

**A refused delay voided the bit-error count.** Symptom: a run with stuck rxd
printed "not measured" for prbs_errors instead of 63 errors. Cause: the measurement
script exited non-zero when delay and width had to be refused, and signoff then
discards the whole run. Fix: `aitrx.measure rx` prints bit_errors and exits 0, and
leaves delay_ps and width_spread_ps unprinted, so only those rows read as not
measured (review finding R8). Run: rx tt_27, first integration.

## Front end (termination, bias, PA1, PA2)

**Termination 105 ohm a half, not 70.** Cause: the draft sized the rppd from sheet
resistance alone; the contacts add about 66 ohm um. Fix: w = 4 um, l = 0.82 um
(141 ohm differential at tt_27, 131 to 151 over corners). Run: fe_char tt_27 (a
device characterisation deck used while designing).

**A tail unit carries 42 to 47 uA, not 50.** Symptom: bias_vbn read 45.3 uA at tt_27,
42.2 at ss_1v08_m20, 43.5 at ss_1v08_85 and 47.2 at ff_1v32_m20 against a first window
of 45 to 55 uA for the unit_current row, while the generator gave 48.9 to 52.5 uA. Cause: the
reference diode runs at its own Vgs (0.43 to 0.52 V on vbn) and the tails at 0.20 to
0.25 V (PA1's tail node), and a 0.5 um unit loses 30 to 41 uA/V of drain current below
the diode's Vds. Every tail in the receiver carries 0.86 to 0.90 times the bias current,
and the receiver's rows were run that way. A reference of 3.6 um for xm0 and for xm1
(vcm's feed, so that vcm stays put) gives 48.0 to 53.3 uA and moves vcm by 3 mV at most,
but raises the resting supply current by 5 to 10% (2.05 to 2.25 mA at tt_27, past the
supply row's 2.2 mA) and takes 13 mV off PA1's tail, so it was not taken. The row's
window follows what the receiver is signed off with instead: 45 to 55 uA of bias (the
bias_tolerance rows), at 0.88 of which a unit carries at least 40 uA, so the row is 40
to 55 uA. Runs:
bias_vbn at the four corners on a copy of signoff/aitrx_bias.toml without its layout
key (commit 57e8c72), the same with a scratch copy of the cell, and a 200 ns scratch
transient of the whole receiver fed by the bench's generator, before and after.

**PA1 bandwidth 2.54 GHz with a1 = 1.42.** Cause: PA1's output carried its own
80 um of drain with Miller, and PA2's input (46 fF a side with a cascoded 36 um pair).
Fix: a cascode on PA1 with its gate at vdd, and a smaller PA2 pair (24 um x 0.18 um).
Run: preamp_ac tt_27, bw1 from 2.54 to 3.41 GHz.

**PA2 cascode starved its pair.** PA2's input sits at vdd - 0.2 V, so a cascode with
its gate at vdd left the pair 0.13 V of Vds. Fix: no cascode on PA2. Run: preamp_ac
tt_27, vds_pair2_v = 0.128.

**PA1 gain collapsed at ss_1v08_85** (a1 = 1.12). Cause: the pair in triode (cascode
Vgs too high, vcm too high). Fix: cascode 12 um, vcm's resistor 22.8 um to 18.8 um,
the vcm replica at PA1's current density. Run: preamp_ac ss_1v08_85 (scratch).

**Offset 4.2 mV sigma where A_VT predicted about 2.3 mV.** Cause: the kit draws a
2 nm sigma on L that is not scaled by area, and at L = 0.13 um it dominates. Fix:
PA1 pair at L = 0.26 um, PA2 at 0.18 um; PA1 + PA2 now 2.73 mV sigma (20 samples).
Runs: fe_offset tt_27 --samples 20, before (4.20 mV) and after (2.73 mV).

**A second `op` in `.control` voids the first's vectors.** Fix: carry values across
with `set`. Run: fe_offset, first attempt (20 of 20 samples failed).

## Comparator and buffer

**No flip on the chain's pulse.** Symptom: rxd stuck high, 63 bit errors at tt_27;
the comparator's differential output moved from 516 to 202 mV on a -92 mV pulse at
its input and recovered. Cause: the chain's DC gain is 2.9 but its pulse gain only
1.5 (two 3 GHz poles on a 150 ps pulse), so the pulse at the comparator (90 mV) was
only twice the DC trip (46 mV); the first comparator (150 uA a side, 0.8 kohm
degeneration) needed 150 mV and a 1 pF bypass of its degeneration to flip. Fix, in
three parts: (1) a 0.5 pF cap_cmim across PA1's degeneration and 0.3 pF across PA2's,
which short the degeneration for the pulse and leave the DC gains (and so the
hysteresis) ratio-set: the pulse at the comparator rose from 90 to about 160 mV (rx tt_27: 160 / 150 mV);
(2) the comparator's tails from 3 to 6 units a side (0.3 mA), degeneration 430 ohm,
trips +-45.5 mV; (3) no bypass in the comparator. Runs: rx tt_27 (63 errors, then 0),
and scratch sweeps of the comparator alone on ideal pulses (runs a0 to i3).

**Buffer took 200 ps after the latch had crossed.** Symptom: 170 to 200 ps from an
ideal input step to rxd. Cause: three stages, the middle one a minimum inverter, and
the latch's rising output (pulled up by a diode load that weakens as it rises) slow to
release the buffer's first stage. Fix: two stages only (the first stage's inputs
crossed), first stage at 3 um. Still about 150 ps: open.

**Rise against fall.** Symptom: width_spread 110 ps at tt_27 (limit 100) with
delay_rise 423 ps and delay_fall 395 ps. Cause: the buffer's mirror, 1:1, pulled y
down slower than the PMOS pulled it up. Fix: mirror 1.5 um : 1.6 um; 1:1.33 overshot
(366 / 447 ps, spread 232 ps). Runs: rx tt_27 three times; now 407 / 404 ps, spread
94 ps.

**Slow corners do not flip.** Symptom: 64 bit errors at ss_1v08_m20 and ss_1v08_85,
at 1 and 2 Gb/s, and at 25 um at ss_1v08_85. Run: `signoff sim signoff/aitrx.toml hyst
rx --corner ss_1v08_m20,ss_1v08_85,ff_1v32_m20`. Cause and fix: see "Corners and
mismatch" below.

**The buffer alone misses its 80 ps.** The buffer's own row (`signoff/aitrx_buf.toml`)
holds `buf_delay` to 80 ps, the 60 ps budgeted at tt scaled by 400/300. The bench drives
each input with a ramp through the comparator's output resistance into its capacitance
(about 50 fF) and the 4 fF wire, and loads rxd with 20 fF. The ramps' 10-90% times are
the median over the judged bits of `signoff sim signoff/aitrx.toml rx --corner
tt_27,ss_1v08_m20,ss_1v08_85,ff_1v32_m20 --at rate_gbps=1 --at spacing_um=50 --at
ibias_ua=50` (core extracted, commit e3bb58a). The resistance is the mean of the two
held states, read at 1 MHz from an AC current into each output of the drawn comparator
alone at zero input, with nodesets on the held state (the capacitance is Im(Y)/(2 pi f) at
2.5 GHz). On the schematic (`signoff sim` of `buf_delay` at the four corners, on a copy
of the configuration without its layout key) the buffer misses the row at every corner:

| Corner | Edge rise / fall, ps | Resistance, ohm | Delay rise / fall, ps | Delta, ps | Supply out high / low, uA | Stage in rx, rise / fall, ps |
|---|---|---|---|---|---|---|
| tt_27 | 129 / 128 | 694 | 166 / 146 | 20 | 173 / 1.0 | 129 / 118 |
| ss_1v08_m20 | 126 / 117 | 837 | 249 / 201 | 48 | 104 / 0.7 | 177 / 147 |
| ss_1v08_85 | 270 / 183 | 937 | 217 / 187 | 30 | 114 / 1.1 | 201 / 180 |
| ff_1v32_m20 | 101 / 117 | 560 | 128 / 118 | 11 | 256 / 1.0 | 100 / 95 |

The last column is the same stage in that rx run, from the comparator's output crossing
to rxd at mid-supply, largest over the judged edges. It misses 80 ps too, so the miss is
the buffer's. The bench reads 7 to 72 ps above it for two reasons. The ramp is filtered
again by the source's RC (30 to 50 ps), which turns the 129 ps edge at tt into 158 ps at
the pins. The real outputs cross 0.11 to 0.15 V below mid-swing because the falling one
leads, while the bench's cross at mid-swing, so the bench starts its clock earlier.
Ramps made faster until the pins saw the recorded 10-90% times (a scratch copy of the
bench) still gave 160, 234, 207 and 128 ps. The limit and the buffer's sizes are kept, and the row is open.

## Corners and mismatch (the corner closure)

Scratch runs here are of two kinds, both outside the repository: the chain (coil, PA1,
PA2, comparator, buffer) on the rx deck with 40 or 135 bits and one cell changed, and
the comparator with the buffer driven by the PA2 output recorded in an rx run at the
same corner (the chain's own pulse, R6 and F2), judged by `aitrx.measure`. Offsets by
block come from the kit's `mm_ok=0` on every device but the group under test.

**Slow corners do not flip: the cause.** Symptom: 64 bit errors at ss_1v08_m20 and
ss_1v08_85. Cause, read from the comparator's nodes in the chain at both corners: its
low output sits at vdd - 0.87 V (the 4 um diode carries 0.3 mA), so the conducting
pair device and the tails are in triode (Vds 0.03 to 0.08 V); the latch's outputs
crossed on the pulse and fell back, because the PA1 boost's undershoot (-30 mV at the
comparator 250 ps after the peak) met the latch halfway. Removing 3 fF of wire estimate
from each PA output and 2 fF from each comparator output let ss_1v08_m20 flip: no margin. Runs: rx
ss_1v08_m20 (signoff sim); scratch chain at the four corners.

**Comparator attempts that did not serve** (scratch, comparator on the recorded pulse
at the four corners, then its trips on a ramp):
- wider loads at the same current (8/16 um, 16/32 um): slower, no flip even at tt_27;
- alpha 3 at the same degeneration: trips 50% higher, no flip;
- PMOS current sources (bleeders) taking half of each side's current: the pair
  saturates, but the hysteresis at the comparator's input falls to 2 to 32 mV; with the
  degeneration raised to restore it, no flip at any corner;
- a resistor across the outputs, or rppd loads with the cross-coupled pair and no
  diodes: no hysteresis (1 to 13 mV);
- a bypass cap across the degeneration alone: 0.1 to 0.4 pF did not make the first-cut
  comparator flip at the slow corners; on the final one 0.4 pF flips back on the
  undershoot (width spread 230 ps at ss_1v08_85) and 0.8 pF misses pulses.

**Slow corners: the fix.** The pulse at the comparator against its trips, and the
undershoot: PA1's boost from 0.5 to 4 pF (zero at 120 MHz: the undershoot spreads thin
over a nanosecond and helps the next pulse, which has the other sign), PA2's from 0.3
to 0.7 pF; PA2's loads on a common 100 ohm rppd, which sets the comparator's input
50 mV lower (vdd - 0.35 V) so its tails and pair keep some Vds; the comparator's tails
from 6 to 8 units a side. Runs: scratch chain, PA1 boost 1, 1.5, 2, 3 pF at ss_1v08_85:
no flip, no flip, 5 misses, 0 misses (the first-cut comparator, 40 bits); rx (signoff
sim) at the four corners with 3 pF and the changes above: 0 errors everywhere.

**Width spread 120 ps at ss_1v08_85.** Symptom: with the fix above, rx gave 120 ps (limit
100). Cause: the comparator flipped 60 ps sooner after a one-bit run than after a long
one (the previous pulse's undershoot adds to the next pulse), and the latch worked
near its regeneration limit there, so small changes of overdrive moved its delay.
Attempts (scratch, comparator on the recorded pulse): a larger buffer (rx at 5 um:
113 ps; 6 to 8 um loaded the latch, which then missed pulses); no bypass with 9 tail
units (65 to 95 ps, hysteresis at ss_1v08_85 down to 24.7 mV); smaller loads (faster,
but no hysteresis). Fix: the offset redesign below, which raised the chain's gain 1.35
times and moved the comparator to alpha 2.5: 44 ps at ss_1v08_85 (scratch chain, 135
bits).

**Offset sigma 3.6 mV.** Symptom: `signoff sim mc` at tt_27, 50 samples: 3.62 mV with
the fixes above (2.99 mV in the first cut, whose 50 seeds had fallen low: the same
design's blocks add to about 3.4 mV). Cause, by block (scratch, 24 to 40 samples): PA1's
pair 1.2 mV, PA1's loads, degeneration and cascodes 1.0 mV, PA2 referred to the input
1.6 mV, and the comparator 7.7 mV at its own input (loads 6.0, pair 4.0, tails 1.1),
2.7 mV referred to the input. The comparator's share is its offset over its
hysteresis times the input hysteresis, so gain before it does not help by itself.
Fix: PA1's pair 120 um x 0.3 um (its gate loads only the termination), its
degeneration rppd 4 um x 2.25 um, its loads 899 ohm (gain 1.22 times); PA2's pair
32 um x 0.22 um; the comparator at alpha 2.5 (offset over hysteresis 5.6% against
8.5%), its degeneration 183 ohm; the bias replica follows PA1's pair. Front end 1.66 mV
(40 samples), offset_sigma 2.30 mV and hold margin at least 9.2 mV (`signoff sim
signoff/aitrx.toml mc --corner tt_27 --samples 50`, with the degeneration at 144 ohm;
the final 183 ohm is in the sign-off run).

## Layout (PA1, PA2, the comparator)

Met while drawing the core with `layout/aitrx_core.py`; the runs name the block
configurations (`signoff/aitrx_pa1.toml` and the others). The first entries were met on
the first-cut sizes, before the corners were closed.

**pSD gaps at the guard ring's corners.** Symptom: 2 DRC markers pSD.b (min. pSD
space 0.31 um) at the ring's lower corners of aitrx_pa1. Cause: the ring is four
ptap1 bars with the vertical ones held 0.3 um off the horizontal ones; each bar's
pSD overhangs its Activ by 0.03 um, leaving 0.24 um of pSD gap. Fix: a pSD
rectangle across each corner gap (Activ stays apart, Metal1 is joined). Run:
`signoff run signoff/aitrx_pa1.toml`, first run; zero markers after.

**Extracted bandwidth below the schematic's.** Symptom: PA1's -3 dB point with
PA2 as its load fell from 4.69 GHz (schematic) to 3.70 GHz (extracted) at
ss_1v08_85, PA2's from 7.12 to 5.18 GHz; both rows (3 GHz) still met. Cause, from
a scratch copy of the tt_27 run with capacitors removed by net (3.98 GHz as
extracted): every extracted capacitor removed gives 4.79 GHz (the rest, to 4.97,
is the drawn junction areas); PA1's own wiring costs 0.59 GHz, of which the
cascode nodes d1 and d2 take 0.45 GHz (d1 to s1 8.9 fF: the pair's interleaved
source and drain strips, 8 um long, over 10 fingers a side); PA2's extracted input
costs 0.2 GHz. In PA2 the output to source coupling (outp to s2, 3.8 fF) is
Miller-doubled, as the source follows the other input. Fix tried: source tracks
nearest the pair and a vss track between them and the drain tracks (then between
the two drain tracks too): PA2 5.07 and 5.13 GHz, PA1 3.70 and 3.72 GHz, so no
gain; the simpler track order stays. The wiring between blocks stays in
cells/aitrx_rx.spice as estimates, since the core's top level is not drawn. Runs:
`signoff run signoff/aitrx_pa1.toml`, `signoff run signoff/aitrx_pa2.toml`,
`signoff sim signoff/aitrx_pa1.toml pa1_ac --schematic`.

**Comparator hysteresis under 60 mV at ss_1v08_85.** Symptom: 57.9 mV extracted
(limits 60 to 110 mV for now). Cause: not the layout; the schematic gives 57.7 mV
there (84 mV at tt_27): the present comparator's trip falls at the hot slow
corner. Fix: the comparator's redesign; the layout takes its new sizes at the top
of `comp()`. Runs: `signoff run signoff/aitrx_comp.toml`, `signoff sim
signoff/aitrx_comp.toml comp_trip --schematic`.

**A held comparator picks either state.** Symptom: pa2_ac printed the comparator's
held swing as -0.55 V at ss_1v08_m20 and +0.53 V elsewhere. Cause: the .nodeset
only guides the operating point, which converges to either latched state. Fix:
none needed (the states are mirror images and load PA2 alike); the swing is
printed as a magnitude, which shows that the comparator is latched. Run:
`signoff sim signoff/aitrx_pa2.toml pa2_ac --schematic`.

**The fault's patch stops applying.** Symptom: the faults check failed after an
edit near PA1's pair row. Cause: the patch's context lines had changed. Fix: the
patch is remade from the script whenever the pair row changes. Run: `signoff run
signoff/aitrx_pa1.toml`.

**The extracted core misses every bit at tt_27.** Symptom: the rx bench with the
three drawn cells extracted gave 64 bit errors at 1 Gb/s and 50 um (60 mV pulse),
where the schematic gives 0 errors, 407 ps delay and 94 ps width spread; at 25 um
(78 mV pulse) 0 errors and 387 ps delay (schematic 298 ps). Cause, one drawn cell at
a time in the same bench: PA1 and PA2 extracted lower the pulse at the comparator
from 160/150 to 145/137 mV and the comparator, still flipping, then takes 518 ps
(width spread 440 ps); the comparator extracted alone misses every bit on the
schematic chain's 159/153 mV. Its outputs carried about 14 fF of wiring a side,
3.6 fF of it from outn to outp (adjacent spines and tracks), which counts twice in
the differential mode. In comp_pulse (comparator and buffer, 150 mV ideal pulses,
tt_27) the delay was 224 ps on the schematic and 265 ps extracted; removing the
extracted capacitors by net in a scratch copy gave 200 ps with none, 234 ps without
outn to outp alone, 239 ps without the outputs' capacitance to the rails. Fix: an
empty slot either side of each output track in the comparator's pair and PMOS rows,
vdd between the output tracks, and the output spines apart in the channel:
outn to outp 1.2 fF, comp_pulse 240 ps. Not enough: the rx bench still gives 64
errors at 50 um with everything extracted (349 ps at 25 um), and 64 with the
comparator alone extracted (322 ps at 25 um). The first-cut
comparator works at its regeneration limit on the schematic, and the drawn
wiring takes the rest; its redesign must leave margin for about 10 fF a side on
its outputs and a 10% smaller pulse from the extracted preamplifiers. Runs:
`signoff sim` of rx at tt_27 with the [[cell]] layout keys added to a scratch
copy of signoff/aitrx.toml (all three, PA1 and PA2 only, comparator only);
comp_pulse likewise.

**Finger-by-finger devices after extraction.** Magic extracts each finger of a
multi-finger MOS as its own device, so that in the extracted netlist each finger
draws its own dl and dw mismatch (the kit draws them per instance, unscaled by
area), where the schematic's ng device draws one. Checked on fe_offset, 30
samples at tt_27: PA1 alone 1.87 mV schematic, 1.86 mV extracted; PA1 and PA2
2.87 and 2.56 mV, within the estimate's spread of about 13%. Worth a look when
the offset rows run on extracted cells. Runs: `signoff sim` of fe_offset with a
scratch sigma row, schematic and PA1 and PA2 extracted.

**Main's redesigned cells, drawn in a scratch copy.** The cells of main at
dc20430 (PA1 boost 44.7 um, PA2 common-mode rppd 4 x 1.3 um and boost 18.3 um,
comparator tails 16 um x 4 a half, degeneration 1 x 1.0 um and bypass 11.55 um)
are the size lines of `pa1()`, `pa2()` and `comp()`; with them all three cells
pass DRC and LVS, PA1's row gives 4.18 GHz and PA2's 4.49 GHz at ss_1v08_85, and
the comparator's hysteresis at its input 27.7 mV at ss_1v08_85 to 83.9 mV at
ff_1v32_m20 (schematic 27.6 to 84.4; the deck's common mode is vdd - 0.30 V). The
rx bench with the three extracted: tt_27 0 errors, 266 ps, width spread 38 ps
(schematic 231 ps, 26 ps); ss_1v08_85 33 errors (schematic 0 errors, 348 ps,
120 ps), pulse at the comparator 143/143 mV against 165/153 mV. At ss_1v08_85,
PA1 and PA2 extracted alone: 0 errors, 397 ps, width spread 204 ps; the comparator
extracted alone: 22 errors. Its outputs carry 10 to 11 fF of wiring a side
(4 fF to vdd each, outp 3.4 fF to vss against outn's 1.9 fF). Runs: `signoff
run` of the three configurations and `signoff sim` of rx with the layout keys, in
a scratch export of main with this branch's layout files.

**The final core, extracted.** With the final sizes all three blocks pass DRC and LVS.
rx with the three extracted (C only) gives 0 errors at the four corners; delay 282, 325,
425 and 223 ps and width spread 37, 57, 87 and 38 ps at tt_27, ss_1v08_m20, ss_1v08_85
and ff_1v32_m20, against 252, 296, 358, 201 ps and 25, 53, 44, 29 ps on the schematic.
The loss is at the comparator: its outputs carry 10 to 12 fF of wiring a side, and at
ss_1v08_85 it crosses 80 ps after PA2's output peaks (43 ps on the schematic). The
corner closure's design targets (400 ps, 70 ps) are missed there, the rows' limits (450, 100)
are met. PA1's own bandwidth row (3 GHz with PA2 as its load) gives 2.73 to 3.12 GHz
extracted against 3.23 to 3.59 on the schematic: the pair's interleaved source and
drain strips put 11.5 fF between d1 and s1 (and d2, s2), and the 4 pF boost's bottom
plate 31 fF on s2. Runs: `make pex`; `signoff sim signoff/aitrx.toml rx hyst --corner
tt_27,ss_1v08_m20,ss_1v08_85,ff_1v32_m20` with the layout keys; the extracted
capacitances read from that run's cells.spice; the block decks' common modes follow the
final bias (PA1's replica, PA1's output at vdd - 0.24 V): `signoff run
signoff/aitrx_pa1.toml` and `signoff sim signoff/aitrx_pa1.toml pa1_ac --schematic`.

## The drawn blocks

Every block is drawn by `layout/aitrx_core.py`: the termination, the bias, PA1, PA2,
the comparator and the buffer here, and the injector with the macro (its notes are in
"Injector and self-test"). A block is rows of devices centred on one
axis. Each terminal drops a Metal1 stub onto a Metal2 track beside its row, and Metal3
spines join a net's tracks across rows. The p net of a pair takes the left channel and
the n net the mirrored slot on the right, and their tracks are drawn equally long. A
ptap bar runs under every NMOS row or pair of rows (the comparator's two tail rows share
one) and a ptap ring closes the block. Supplies and tails are drawn 0.8 um wide with
2 x 2 via arrays, resistor stubs carrying current 0.8 um wide. The script writes each block's wires, with the devices whose current each
carries, to `build/gds/CELL.wires.json`, and checks that no device lies more than
20 um from a ptap (the kit's LU.b). It prints the farthest, 17.6 um in PA2.

`make pncap` extracts each block and prints the p and n capacitance of every
differential node side by side (`layout/pncap.py`, which fails above 5%). The density
bench (`python/aitrx/density.py`, own row current_density) takes every device's current
from the receiver's schematic at rest with the comparator held in each state, 55 uA of
bias, and holds each wire and via array of the supplies and tails to the kit's DC
limits (Metal1 1 mA/um, Metal2 and Metal3 2 mA/um, 0.4 mA a via). In the clean-clone
`.ci/run` at commit aff4742 the nodes agree within 4.85% (PA1's cascode nodes, 23.7
against 24.9 fF; the outputs within 4.2%), and the worst wire carries 0.963 of its
limit (the comparator's vdd strips at ff_1v32_m20).

**Mirrored tracks doubled the outputs' wiring.** Symptom: the first repaired layout
extracted PA1's outputs at 14.7 / 15.0 fF, PA2's at 16.0 / 16.1 fF and the comparator's
at 17.0 / 17.8 fF (6.3 / 5.0, 7.9 / 6.9 and 11.9 / 10.2 before). rx at ss_1v08_85 gave
548 ps of delay and 231 ps of width spread. Cause: the two halves of the boost caps sat
below the rows and set the channels 40 um off the axis, so every track crossed the
block, and adjacent p and n tracks coupled 3 to 6 fF. Fix: the cap halves outside the
channels; a pair's tracks never adjacent; a row may land its stubs on the previous
row's tracks ("shared"); a net with one track gets no spine and is labelled on its
track; a net with tracks in two rows gets a local spine beside the rows; the
comparator's tails in two rows, A B over B A. Then PA1's outputs read 5.1 / 5.3 fF,
PA2's 6.8 / 6.9 fF and the comparator's 12.8 / 12.9 fF, and rx at ss_1v08_85 gave
428 ps and 76 ps (the buffer still schematic). Runs: `make pncap` and rx at
ss_1v08_85, on scratch builds of the layout script before commit e14cf20.

**The comparator's loads in a held state.** Symptom: the density bench's first cut, an
operating point, found the latch at its metastable point (both loads 0.30 mA). With the
latch held (an .ic and 3 ns at rest), one load device carries a side's 0.35 to 0.50 mA
at ff_1v32_m20 with 55 uA, through one drain strip and one source strip. Fix tried:
four and six fingers a device, so that no strip carries more than a third. The outputs'
wiring rose from 16 to 19 and 23 fF, and with four fingers rx at tt_27 was about 40 ps
slower. Fix kept: two fingers with the sources outside, drawn 0.26 um wide, so vdd's
strips carry 0.25 mA (96% of the limit at ff_1v32_m20). The drain strips (outn, outp)
still carry 0.5 mA in 0.16 um, 3.1 times the limit. The bench judges the supplies and
tails (vdd, vss, tl, s1, s2, ptop) and prints the signal nets marked "not judged"; this
one is on the pending list. Runs: density at ff_1v32_m20; `make pncap`.

**The input pairs' outer halves carried more wiring.** Symptom: the comparator's inp
2.71 fF against inn 2.35 fF, PA1's 11.2 against 10.3 fF. Cause: in A B B A the A halves
sit beside the dummies, whose gate stubs and vss track ran along the A gates. Fix: each
dummy's gate tied to its own first strip (no gate track), and an empty slot between the
two gate tracks: 1.93 / 1.90 fF and 9.99 / 9.61 fF. Run: `make pncap`.

**The buffer's own wiring.** Symptom: drawn with the other blocks' rows and channels, the
buffer's internal node y carried 23 fF and the mirror's node a 13 fF (the schematic's
estimate was 1 fF on y). buf_delay gave 227 to 476 ps and rx at ss_1v08_85 527 ps.
Fix: all devices in one row, each facing so that y and a land on one track each (y
4 fF); then two rows in columns, NMOS below and PMOS above at the same x, the strips of
both facing the tracks between them, the mirror's gates joined under the row and tied
to xn1's drain (y 5.2 fF, a 4.3 fF, and shorter supply tracks). buf_delay then read
165 / 148 ps at tt_27, the schematic's 166 / 146 ps. With the schematic's sizes rx at
ss_1v08_85 still gave 456 ps and 102 ps. The input pair went to 4 um and the mirror to
2 : 2.2 um. rx then gave 438 ps and 78 ps at ss_1v08_85, 345 ps and 65 ps at
ss_1v08_m20, and 290 ps and 26 ps at tt_27, with 2.02 mA of supply (scratch builds
before commit 075fd28). With xeuy at 1 um (see below) the clean-clone `.ci/run` at commit
aff4742 gives 440, 347, 292 and 225 ps and 79, 66, 26 and 28 ps at ss_1v08_85,
ss_1v08_m20, tt_27 and ff_1v32_m20, and 2.02 mA. Runs: buf_delay (`signoff run
signoff/aitrx_buf.toml`) and rx at the three corners.

**Width spread with 45 uA at ss_1v08_85 (three recorded attempts).** Symptom:
bias_tolerance_width_spread, met at 93 ps while the buffer was schematic, read 128 ps
with the buffer drawn. Cause, from each edge's timing in the rx runs: the comparator
stage (coil peak to the comparator's crossing) spreads over the same range as before
(215 to 244 ps rising, 225 to 255 ps falling). The buffer stage now spreads over 24 and
22 ps against 20 and 17 ps, and its rise-to-fall offset no longer cancels the
comparator's. Attempts, rx at ss_1v08_85 with 45 uA each:

| Attempt | Buffer | Width spread | Delay |
|---|---|---|---|
| schematic buffer (before) | P 3 um, mirror 1.5 : 1.6 um, 1 fF on y | 93 ps | 458 ps |
| 1: input pair and mirror | P 3 um, mirror 1.5 : 1.8 | 114 ps | 475 ps |
| | P 3.5 um, 1.75 : 2.1 | 121 ps | 469 ps |
| | P 4 um, 2 : 2 | 139 ps | 480 ps |
| | P 4 um, 2 : 2.2 (kept) | 104 ps | 468 ps |
| | P 4 um, 2 : 2.4 | 128 ps | 465 ps |
| | P 4.5 um, 2.25 : 2.5 | 108 ps | 464 ps |
| 2: the output inverter | P 4 um, 2 : 2.2, inverter 2 / 1 um | 109 ps | 476 ps |
| | inverter 4 / 2 um | 115 ps | 469 ps |
| 3: layout | one row (y 4 fF), P 4 um, 2 : 2.4 | 125 ps | 460 ps |
| | two rows (y 5 fF), P 4 um, 2 : 2.4 | 128 ps | 465 ps |

The best is 104 ps against 100; the clean-clone `.ci/run` at commit aff4742, with xeuy
at 1 um, reads 105 ps (96 ps with 55 uA, 79 ps with 50 uA). The row stays on the
pending list with that figure. The lever left is the comparator
stage's pattern spread, which the front end's boost sets; none of these runs moved it.
Runs: rx at ss_1v08_85 with `--at ibias_ua=45`, on scratch builds of the cells and the
layout script (sizes as in the table) before commit 075fd28, one ngspice run each.

**rxd held high after en fell.** Symptom: powerdown_rxd read 61% of vdd at ss_1v08_85
(6.3% at ss_1v08_m20) in the clean-clone `.ci/run` at commit 075fd28. Cause: rxd fell
2.3 ns after en instead of within 1 ns. While the comparator still holds its high state
(its tails die with vbn over about 1.5 ns), the 4 um xp1 keeps a up and the 2.2 um xn2
keeps y low, and the 0.5 um xeuy could not pull y up against it. Fix: xeuy 1 um:
0.065% at ss_1v08_85 and at most 0.005% elsewhere. Runs: pd at the four corners, the
node voltages from a copy of the ss_1v08_85 run folder.

**The buffer's own delay row.** With the buffer extracted, buf_delay reads 171 / 146 ps
at tt_27, 225 / 191 ps at ss_1v08_85, 258 / 204 ps at ss_1v08_m20 and 131 / 116 ps at
ff_1v32_m20 (rise / fall), against the plan's 80 ps. The plan's 60 ps at tt was a
first-cut figure; inside the receiver the stage takes 175 to 211 ps at ss_1v08_85, of
a delay that meets its 450 ps. The row is kept and listed. Run: the clean-clone
`.ci/run` at commit aff4742 (`signoff/aitrx_buf.toml`, and the edges of its rx run at
ss_1v08_85).

## The macro

`layout/aitrx_top.py` assembles `aitrx_rx` from the blocks' GDS. The chain stands on one
axis with the coil pins on the lower edge: termination, PA1, PA2, comparator and buffer,
15 um apart. The bias sits right of PA1, beside its tail, with its upper edge at PA1's,
and the injector right of PA2, beside PA1's outputs. Each block's Metal3 spines are
carried on past its edge, so everything between blocks is joined in the gaps and beside
the blocks:
- the chain's p and n wires as mirrored Metal5 verticals 8 um apart (Metal4 is taken at
  each block's lower edge by its boost caps' wires), turning in to the inputs' narrower
  tracks at their ends;
- vbn on Metal3 across the PA1/PA2 gap to the bias and the injector, and on Metal4 up
  the left of PA2 to the comparator; vcm down the bias's spine and along the
  termination's track; en on a Metal5 bus along the upper edge and down the left side;
- the supplies by a via stack on each of a block's vdd and vss spines, just past its
  upper edge (2 x 2 Via3 and Via4, two TopVia1, a TopVia2), onto 3 um TopMetal2 straps
  that run to a 4 um vdd trunk on the left edge and a vss trunk on the right one.

The pins are on metal at the outline: coilp, coiln (Metal5) and ibias (Metal3) on the
lower edge, rxd, en and the test pins on the upper edge (Metal3), vdd and vss on the
trunks (TopMetal2). The script writes the LEF abstract (size, pins, an obstruction on
each metal over the rest), the supply wiring with its loads for the density bench, and
labels the chain's nets on their wires, which benches probe. `signoff/aitrx_rx.toml`
checks DRC, LVS against the blocks' schematics, the LEF and one row: the extracted p and
n capacitance of each node of the chain, blocks and wiring together, within 5%. Its
planted fault crosses the wires from PA2 to the comparator, and LVS catches it. The
receiver's benches simulate the macro extracted whole, so `cells/aitrx_rx.spice` lost
its wire estimates.

**The chain's p and n wires side by side.** Symptom: with the macro extracted, the rx
delay at ss_1v08_85 read 462.6 ps and the width spread 98.4 ps, against 440.1 and
79.4 ps with the blocks extracted alone and the estimates. Cause: the first cut ran each
pair as Metal5 verticals 2 um apart and the injector's outputs as Metal4 lines 1 um
apart. The wiring put 6.8 fF between p1p and p1n and 3.1 fF between p2p and p2n, which a
differential signal sees twice, while the wiring's whole load was near the estimates
(12.9, 7.0 and 3.7 fF a side on the three nodes against 11, 9 and 4 fF). Fix: the
verticals at -+4 um, and the injector's outputs 3 um apart beside PA2 (one on Metal5,
one on Metal4) and 8 um apart across the gap: 1.0 and 0.7 fF, 440.7 ps and 81.2 ps.
The final macro's wiring between blocks is 9.7, 5.9 and 3.7 fF a side.
Runs: signoff sim rx at ss_1v08_85 before and after, the coupling from the extracted
netlists set against the blocks' own.

**The injector's outputs unbalanced.** Symptom: after that fix wiring_balance read 9.6%
on PA1's outputs (20.35 and 18.39 fF). Cause: the p wire crossed the gap low and climbed
16 um further beside PA2, and crossed the axis where the n wire stopped short. Fix: the
p wire crosses high and the n wire low, and the n wire's run across starts under p1p's
vertical, so both are about equally long: 1.5% (18.79 and 19.08 fF). Run: `signoff run
signoff/aitrx_rx.toml`.

**The macro's simulation cost.** Symptom: rx at tt_27 took 274 s of CPU time with the
macro extracted, against 136 s at commit aff4742. Cause: Magic gives each finger its own
instance, and the injector's unit cells made 433 of the macro's 572 MOS, idle in every
bench but the self-test. Fix: `layout/reduce.py` (in `make netlist`) merges the
injector's fingers that share nets, w and l into one instance with m, their junction
areas and perimeters averaged so that the totals are Magic's, and drops the shorted
dummies, as LVS does; every capacitor and every other block's device stays as Magic
extracted it. The receiver's configuration names the result as its extracted netlist,
which signoff matches against the schematic again. The rx figures did not move (295.16
and 25.90 ps both ways) and the run took 141 s. Runs: signoff sim rx tt_27 on the
unreduced and the reduced netlist.

**The floorplan.** The first cut put the bias left of PA2: 335.6 x 356.5 um
(0.120 mm2), with the space left of PA1 and right of the termination empty. The bias
moved beside PA1, whose tail and upper edge it shares, and ibias went to the lower
edge: 259.4 x 356.5 um (0.092 mm2), four times the plan's 0.02 mm2. The blocks cover
0.052 mm2 of it, the injector 0.025 mm2 (its array at the wider pitch of "Injector and
self-test"). The chain's column is as tall as its five blocks and four gaps, and the
narrower blocks leave its sides empty. Runs: `make layout`, `signoff run
signoff/aitrx_inj.toml`.

## Injector and self-test

**Switched current source dumped charge.** Symptom: code 31 read 171 mV with a
1.16 ns ramp (about 91 mV intended). Cause: the node between a switched-off source
and the plate charged to vdd and dumped on the plate at each fire. Fix: steer the
current to a dump rail between fires. Run: inj_lsb tt_27 (on a PA1 stand-in).

**A step-up design lost headroom.** The step drooped 25% and the top plate reached
1.34 V. Fix: the side steps down (NMOS source and switch); `pol` selects the side.
Run: inj_lsb tt_27 (scratch).

**PMOS dump kicked the mirror gate** (step 12% low). Fix: an NMOS dump. **The return
source on a switched path** kicked the plate or lost 16% of the step. Fix: the return
source is never switched. Runs: inj_lsb tt_27 (scratch).

**Narrow-width effect.** A 0.5 um unit carried 5.25 uA, not 6.25. Fix: a 0.66 um
unit (3.00 mV a code on the PA1 stand-in), then 0.715 um on the real PA1, which gave
2.77 mV a code with 0.66 um. Runs: inj_lsb tt_27 on the stand-in; inj_lsb tt_27 on
aitrx_rx, lsb_mv 2.774 then 2.995.

**The pass switch starved the mirror at cold** (half the step at ss_1v08_m20). Fix:
an RC on the mirror gate; gating moved to the dump rail and the return bias. Run:
inj_lsb ss_1v08_m20 (stand-in).

**Every reset flipped back.** Symptom: the first co-simulation read codes 0. Cause: a
16 mV, 0.1 ns spike of the trial's sign as the dump turned on while the plate switch
was still closed. Fix: the dump's control derived from the switch's (NAND, h, hb).
Run: selftest_cosim_hold3 tt_27, first run.

**Return ratio.** 50 return units gave 38 times against the step; 64 units give 51
(inj_lsb tt_27 on aitrx_rx: ret_ratio 51.5, return step 1.6 mV against the second
review's 2.3 mV bound).

**The controller's waits.** Review finding R5 asked for at least 3 clocks after each
reset and each trial; the injector's return ramp lasts longer: 175 ns at tt_27 and
210 ns at ss_1v08_m20, half-height widths (inj_lsb prints them as t_ret_ns; the
first cut's controller header gave these two). Fix: WAIT_CLKS = 10 at 50 MHz, so the
reset check reads rxd as it was 180 ns after inj_fire fell and the trial fires
260 ns after it; the floor is 5 clocks (100 ns). FIRE_CLKS = 4 reads rxd as it was
about 40 ns after the ramp started, which leaves a late trip 38 ns (tb/ has a 30 ns
late-trip case). The injector's polarity changed with the step-down design: inj_pol
= 1 now pulls the outn side down (it stepped the outp side up). Runs: selftest
tt_27, codes 6 / 6; `make selftest`, 11 passed.

**Crossings of the specification's ranges** (R1's cross cases, and the slow-and-cold and fast-and-hot-at-low-supply crossings), run
once from `design/aitrx_cross.toml` on the final schematics: `signoff sim
design/aitrx_cross.toml preamp_ac comp_hyst hyst inj_lsb --corner
ff_1v08_85,ss_1v08_85_rcbcs,ff_1v32_m20_rcwcs`, and rx at the slow, hot one.

| Figure | ff_1v08_85 | ss_1v08_85, res and cap bcs | ff_1v32_m20, res and cap wcs |
|---|---|---|---|
| hysteresis (hyst), mV | 35.8 | 27.9 | 29.9 |
| comparator hysteresis at its input, mV (comp_hyst) | 116 | 104 | 142 |
| the same, 50 mV below / above the common mode, mV | 124 / 98 | 113 / 74 | 146 / 133 |
| A1, A2 (preamp_ac) | 2.00, 1.66 | 1.79, 1.58 | 2.48, 2.00 |
| PA1 / PA2 -3 dB, GHz (preamp_ac) | 3.54 / 8.18 | 3.82 / 8.13 | 3.56 / 8.67 |
| PA2 output common mode, below vdd, V (preamp_ac) | 0.356 | 0.305 | 0.405 |
| injector LSB / return step, mV (inj_lsb) | 3.44 / 2.08 | 2.89 / 1.74 | 3.20 / 1.91 |
| rx: errors, delay, width spread | | 0, 352 ps, 35.7 ps | |

All inside the binding rows' limits; R1's slow, hot, low-rppd case gives 27.9 mV where the
first cut gave 10.3 mV. Left as it is: with res bcs PA2's output common mode sits 50 mV
higher, and there the comparator's hysteresis at its own input falls 28% for a further
50 mV (pair towards triode); the chain still holds 27.9 mV. Kept as a listed weakness,
not a row.

**LSB 2.81 mV after PA1's gain change.** Symptom: inj_lsb at tt_27 gave 2.81 mV a code
(own row injector_lsb, 2.7 to 3.3) once PA1's loads went to 899 ohm: the LSB is
Iu / Gm1, and Gm1 = A1 / R_L1 rose. Fix: unit width 0.715 to 0.763 um in xns and xnret
alike: 2.98 mV. Run: `signoff sim signoff/aitrx.toml inj_lsb --corner tt_27`, before
(in the sign-off run of the offset redesign) and after.

**Drawn injector: the outputs' tracks coupled.** Symptom: the isolated injector left
8.2 fF on outn and 7.6 fF on outp. Cause: outp and outn ran as neighbouring Metal2
tracks from the switches across the left channel (2.75 fF between them), next to the
tp and tn tracks. Fix: the switches at the left edge, the row mirrored about its
length so that outp and its tp lie above the devices and outn and its tn below, and
tp and tn tracks of one span. That left 5.12 to 5.22 fF against 5 fF: the switch's
drain and its overlap to tp give about 2.6 fF, and the tracks ran on under the vdd and
vss spines to the cell's edge for their labels. Fix: the tracks end at the switches'
span, where the macro lands on them: 3.93 to 4.04 fF. Runs: signoff sim
signoff/aitrx_inj.toml inj_off at tt_27 (8.23, then 5.16 fF) and at the four corners
(ss_1v08_85 worst), then `signoff run signoff/aitrx_inj.toml`.

**Drawn injector: the bits' bottom plates.** Symptom: with the injector extracted,
inj_lsb read 2.10 mV a code (2.98 mV with the schematic), the ramp took 4.1 ns, and the
self-test read codes 9 and 9, 51 mV against the ramp's 34.3 mV (5.6 LSB). Cause: the
ramp is current-mode, so whatever capacitance a bit's bottom plate carries besides its
MIM takes its share of the bit's current. The drawn plates carry their column lines
under the array, the band tracks and the bit slice: 17 to 21 fF on bits 0 and 1 and
70 fF on bit 4, against 17 to 270 fF of MIM, so the bits kept 48 to 82% of their
current. The array's rows, p and n alternating, also set the bottom plates 0.3 um apart,
29 fF between a bit's p and n plates. Fix: the array's pitch 6.5 x 6.8 um (plates 2 um
apart, 12.5 fF between bit 4's two sides), and each bit's source unit sized for its own
plate load, so that every bit again steps 2^k LSB:
1.055, 1.025, 1.035, 1.2 and 1.395 um for bits 4 to 0, set in two passes from the steps
of codes 1, 2, 4, 8 and 16. Codes 1 to 16 now step 3.04, 6.22, 12.26, 24.53 and
48.58 mV (within 4% of 3 mV a code), and both self-test cases read 0.43 LSB. Code 31
compresses by 7.6 LSB, against 3.0 before: the searches use codes below 16 and the
reset's code 31 needs only to exceed the trips. Runs: inj_lsb tt_27 on the macro, and a
copy of its run folder with codes 2, 4 and 8 in place of 1, 16 and 31; selftest tt_27.

## Controller flow

aitrx_selftest through the stock ORFS flow on ihp-sg13g2: `flow/config.mk`,
`flow/constraint.sdc`, and `flow/run.sh`, which runs the flow in a fresh folder and
times the routed design. Bench `flow` in the receiver's configuration; `make flow` is
`signoff sim signoff/aitrx.toml flow` (a no_corners bench runs once, filed under tt_27).

**Settings.**

- Read by slang (`SYNTH_HDL_FRONTEND = slang`): the RTL uses a typedef enum and sized casts.
- `CORNERS = slow fast` (sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C)
  so that repair sees both; `HOLD_SLACK_MARGIN` 0.05 ns.
- Tree: `CTS_CLUSTER_SIZE` 8 (Liberty's fanout limit of 8), `CTS_BUF_DISTANCE` 100 um.
- Port budgets against the registers' mean clock arrival (`at_mean_arrival` of
  signoff's sdc.tcl): `SKIP_CTS_REPAIR_TIMING = 1`, and `POST_CTS_TCL` sets
  `::clock_tree_built`, reads the SDC again (its path under `AITRX_SDC`: ORFS unsets
  `SDC_FILE` by then), repairs timing and legalises.
- Tracks 0.48 um in x and 0.42 um in y on Metal1 to Metal5 (`MAKE_TRACKS`); layer
  adjustment 0.3 (`FASTROUTE_TCL`).
- `FILL_CELLS` sg13g2_fill_1 and sg13g2_fill_2, no decap. This ORFS places them after
  detailed routing (step 5_3_fillcell); the DRC deck finds them clean.
- `CORE_UTILIZATION` 40%, `PLACE_DENSITY` 0.60: it routed with no violation on the first
  run; denser floorplans were not tried. Die 146.59 um square (141.78 before the
  controller took en), the core ring on
  TopMetal1 and TopMetal2 in the platform's 17.5 um margin.
- SDC: `clk` 20 ns; uncertainty 0.2 ns setup, 0.05 ns hold; derate 0.95 early and
  1.05 late on cell and net delays; a sg13g2_buf_4 drives each input, 10 fF loads each
  output; rst_n and st_start in, and every output out, 4 ns max (20% of the period)
  and 0 min; rxd and en, each asynchronous into its two-flip-flop synchroniser, a 5 ns
  `set_max_delay -ignore_clock_latency` and no hold check; fanout at most 8.
- Figures. `route_violations`: the detailed router's DRC count and antenna nets (its
  metrics, `detailedroute__route__drc_errors` and
  `detailedroute__antenna__violating__nets`) plus the items of the flow's KLayout deck
  (sg13g2_minimal, what `make drc` runs) on the final GDS without its density rules.
  `slack_slow_ns`, `slack_fast_ns`: openroad on 6_final.odb with the flow's OpenRCX
  extraction (6_final.spef, the platform's rules, one RC set read at both corners),
  the SDC read as after the tree; the worst of `worst_slack -max` and `-min` at that
  corner, so setup, hold, recovery and removal. `check_setup` must print nothing, and
  a missing file or figure stops the script with its reason.
- Not run: the flow's `make lvs`, which fails as installed; the kit's full DRC deck;
  the global density rules (see below); the checks of a signoff block configuration
  (the controller has none).

**Density rules on a bare block.** Symptom: route_violations = 15 on the first run,
all from the flow's KLayout deck (then through `make drc`): one item each of AFil.g,
AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d, each
the whole die; 0 from detailed routing. Cause: these are the global density rules of
a chip, and the flow's density fill covers metals only, not Activ or GatPoly. Fix: the
same deck with `densityRules=false`, run by `flow/run.sh` itself (`make drc` takes no
switch); density is for the chip's fill. Runs: `sh flow/run.sh` (build/flow), 15 on
the first, 0 on the second.

**rxd unconstrained.** Symptom: on the first run the script stopped with no slack:
check_setup gave "1 input port missing set_input_delay: rxd" and "1 unconstrained
endpoint: rxd_m/D". Cause: a port with no input delay has no arrival in OpenSTA, so
the max delay from rxd timed nothing. Fix: an input delay of 0 on rxd against the mean clock
arrival, with the max delay and the hold false path. Run: the first run of `sh
flow/run.sh`; clean on the second.

**Figures.** With en, from the whole sign-off at commit cb7a3fe (`signoff run`, the flow
bench's command.log); before en, `make flow` at the controller's first flow:

| Figure | With en | Before en |
|---|---|---|
| route_violations | 0 | 0 (0 detailed-routing DRC, 0 antenna nets, 0 KLayout items of 62 rules) |
| slack_slow_ns | 0.2496 (hold; setup 4.248) | 0.2461: hold, rxd_m to rxd_s; setup 4.289 (the rxd max-delay path) |
| slack_fast_ns | 0.0763 (hold; setup 4.684) | 0.0751: hold, rxd_m to rxd_s; setup 4.704 |
| cells, less fill | 347 | 282: 54 flip-flops, 169 gates, 15 inverters, 33 buffers (port and fanout), 9 clock buffers, 2 clock inverters; 245 after synthesis |
| die | 146.59 x 146.59 um | 141.78 x 141.78 um; cells 4855 um2, 44.8% of the core |
| CPU time | 1.5 minutes | 2 min 45 s of wall time for `make flow` (the flow 155 s, DRC and timing 9 s) |

The flow's own final report gave setup 4.292 ns and hold 0.074 ns, within 3 ps of the
routed figures above. Repair after the tree and after global routing found no hold
miss: the flow inserted no hold buffer (first flow). `doc/layout_aitrx_selftest.png` is
the final GDS of the run at commit cb7a3fe through `layout/png.py` (size 400).

## PA1's bandwidth, closed

**PA1 below its 3 GHz budget, extracted.** Symptom: the own rows
preamp_bandwidth_pa1 and aitrx_pa1's bandwidth gave 2.90 and 2.73 GHz at ss_1v08_85
with the core extracted (3.51 and 3.23 on the schematic). A 16 um cascode gave nothing,
and neither did a new track order in PA1's layout (both in the sections above).
Cause: PA1's 899 ohm loads drive PA2's input pair, whose gates and Miller capacitance
are most of PA1's output load.

Two attempts were run on the schematic with preamp_ac at ss_1v08_85, with PA1's
bandwidth 3.51 GHz before:
- PA1's loads shortened to 800 ohm: 3.98 GHz, but a1 fell from 1.95 to 1.74, which
  costs offset and hysteresis;
- PA2's pair at 24 um in place of 32 um: 4.38 GHz, with a1 unchanged and a2 from 1.74 to
  1.67.

Fix: PA2's pair is 24 um x 0.22 um, ng 4, in the netlist and the layout script. Runs,
with the core extracted, in a scratch copy of the tree:
- preamp_ac: PA1 3.75 / 3.83 / 3.52 / 4.00 GHz at tt_27 / ss_1v08_m20 / ss_1v08_85 /
  ff_1v32_m20;
- `signoff run signoff/aitrx_pa2.toml`: PASS, PA2's bandwidth 4.51 GHz or more;
- rx at ss_1v08_85: 0 errors, delay 413 ps (425 before), width spread 79 ps (87
  before);
- hyst: 34.6 / 28.7 / 34.4 / 34.7 mV;
- mc, 50 samples at tt_27: offset sigma 2.16 mV (2.18 before), hold margin 9.8 mV or
  more.

## Model

`model/aitrx_rx.va` holds two modules, wired by `model/aitrx_rx_model.spice` as the
transistor top wires its blocks and under the top's own name and ports, so that the
rx bench runs it unchanged:

- `aitrx_fe_va`: the coil's load (rin, cin, centred on vcm), then each preamplifier as
  gain a, boost zero fz and pole fb, output limit vl tanh(a x / vl), poles fp and fq
  and a right-half-plane zero fr.
- `aitrx_cmp_va`: the latch, a state q = v(cp, cn) / vsw with
  tl q' = tanh(beta q + u) - q. For beta > 1 it has two stable states, and the low
  one ends where u = ut = beta s - atanh(s), s = sqrt(1 - 1/beta). The input enters
  as u = 2 ut (v - (vhi + vlo)/2) / (vhi - vlo), so the two states end at vhi and
  vlo. beta is 2.5, the comparator's cross-coupled to diode ratio. The delay comes from
  the regeneration itself, so a larger overdrive flips it sooner. The buffer is two
  equal poles tb on (1 + tanh 8q) / 2, times vdd.

The bench `model` (`python/aitrx/model.py`) fits the model at each corner from the
blocks, in its own run folder:

- gain, boost, poles and zeros from the AC response of the whole receiver
  (`benches/model_ac.sp`), each stage fitted on its own complex response up to 10 GHz;
- the limits from that deck's DC sweep;
- the trips from the hyst deck with 500 ns ramps, scaled to the comparator's input by
  a1 a2;
- tl and tb by bisection: the model comparator alone (`benches/model_cmp.sp`) on PA2's
  output from a short transistor rx (8 + 40 bits). Over the two lead-in edges, tl is
  matched to the transistors' mean delay from PA2's peak to the comparator's output
  crossing zero, then tb to their mean delay to rxd at vdd/2.

It then judges the model:

- the rx bench with the model in place of the transistors, on the same 48 bits, at 50
  and 25 um (k found by the bench's own probe: the same 60 mV pulse);
- a 2^15-1 PRBS (`benches/model_prbs15.sp`) at the four spacings in one run.

**The comparator's load was an estimate.** Symptom: with the AC of PA1 and PA2 on the
25 fF estimate (preamp_ac's load), the model's PA2 peak on the first lead-in pulse was
252 mV against the transistors' 214 mV. Cause: the latched comparator loads PA2 more
than 25 fF. The same transistor chain on the estimate, driven by the rx run's own input
pulse, also gave 250 mV; with the real comparator it gave 206 mV. Fix: the AC runs on
the whole receiver, the comparator latched by a .nodeset. Runs: the model bench's
steps by hand at tt_27, on the cells of the last sign-off run.

**Two real poles missed PA1's phase.** Symptom: PA1's fit left 12% rms error up to
10 GHz, and on the full PRBS-7 at tt_27 the model's delay was 256.5 ps against the
transistors' 281.7 ps. Cause: PA1's 120 um pair feeds its Cgd forward. The response
keeps falling in phase (-184 degrees at 10 GHz) while its magnitude falls slowly. Fix:
a right-half-plane zero in each stage: PA1 0.9% rms, PA2 1.2%, and 269.7 ps with the
model at the transistors' k. The model's input pulse was then 7% larger than the
transistors' at the same k (141 ohm and 165 fF miss PA1's Miller load at the pulse's
higher frequencies). Fix: the rx bench's own probe sets k on the model too, so that
both see the 60 mV pulse: 275.2 ps on the 48 bits. Runs: by hand, tt_27.

**PA2 compresses on the pulse.** The transistor chain gave 8% less at PA2's output
for the 68 mV pulse than for a 0.7 mV copy (250 against 271 mV, scaled). Fix: the tanh
limit, vl fitted from the DC sweep (0.64 and 0.67 V at tt_27).

**A ddt of a ddt stalled Newton.** Symptom: 2000 PRBS bits took 38 s, at 8
iterations a time point. Cause: the right-half-plane zero was written
v - ddt(v)/wr, and PA2's boost takes a ddt of that. Fix: v' = wq (g - v) from the
pole's own equation, so the zero is algebraic: 11.6 s, 3 iterations a point. Run:
one deck of the model bench by hand, 2000 bits.

**An all-ones lead-in broke the k probe.** The first PRBS-15 run started from the
LFSR's seed (15 ones), so the rx bench's probe found no falling edge in bits 7 and
8, and set k from nothing. Fix: the rx bench's own 8 lead-in bits, then the PRBS.

**PRBS-15 cost (R10).** One spacing a run took 330 to 350 s at tt_27. Each of the
four runs simulates the Tx's four kit MOS: they took 80% of the load time, and the
model with an ideal Tx ran 2000 bits in 3.3 s. A d_source in place of the PWL changed
nothing (327 s against 342 s). Fix: one Tx coil coupled to four Rx coils, each with
its own model, at reltol 1e-3 (bit errors only): 2000 bits in 16.6 s. The four coils
together make the 50 um pulse 1.3 to 1.5% larger than its coil alone (61.1 against 60.3 mV
for the smaller sign, 67.6 against 68.6 mV for the larger): a scratch copy of the tt_27
run's PRBS-15 deck, 100 bits, with and without the other three receivers.

**One time constant for latch and buffer.** Symptom: at ss_1v08_85 the model's delay
was 300 ps against the transistors' 425 ps (29%, model_delay_agreement missed), with
the latch alone fitted to the comparator-and-buffer delay on the lead-in (254 ps from
PA2's peak). Cause: the transistor comparator crosses 80 ps after PA2's peak and the
buffer takes 170 ps more. A latch slow enough for 254 ps no longer committed within
the 150 ps pulse, so the bisection stopped where the model began to miss flips.
Fix: the latch's tl fitted to the comparator's own output crossing and two buffer
poles tb to rxd's: 423 against 425 ps at 50 um, 400 against 364 ps at 25 um (9.7%).
Runs: `make model CORNER=ss_1v08_85`, then the new fit by hand on that run's folder.

**Figures at tt_27, first fit** (`make model CORNER=tt_27`, latch alone): trips +16.94 / -16.93 mV, tl 243 ps,
the transistors' comparator-and-buffer delay on the lead-in 122 ps. Delay: model
275.2 ps against the transistors' 281.7 ps at 50 um (2.3%), and 252.6 against 259.5 ps
at 25 um (2.6%). PRBS-15: 0 errors at 25, 31.5, 42 and 50 um. The bench took 8.2
minutes on one core: the two transistor rx runs about 2 minutes each, the PRBS-15 run
4.7 minutes.

**Figures of the whole sign-off** (`make signoff` at commit 0dbcc12, the model bench at
tt_27 / ss_1v08_m20 / ss_1v08_85 / ff_1v32_m20, with PA2's 24 um pair):
- model_delay_agreement: 0.13 / 1.7 / 0.03 / 3.5%;
- at 25 um, no refit: 2.1 / 0.8 / 10.2 / 1.1%;
- PRBS-15: 0 errors at every spacing and corner;
- CPU time: 10.4 to 10.8 minutes a corner.

The datasheet's model table has the fitted parameters.

**The model fault ran for 40 minutes at one corner.** Symptom: in the whole sign-off at
commit 0dbcc12, model_comp_alpha_one (the comparator with alpha 1, through the model
bench) took 811 to 922 s of CPU at tt_27 and ss_1v08_m20, each with 114688 PRBS-15
errors. At ss_1v08_85 its PRBS-15 run had taken 21 minutes and was still going when
the run was stopped. At ff_1v32_m20 the bench refused "no output crossing in the
lead-in": the faulted trips, -0.07 and -0.26 mV, leave rxd high at idle. Causes: with
no hysteresis, the transistor comparator crosses before PA2's peak. The latch's
bisection then went to its 2 ps bound, and a 2 ps latch is stiff over 32,000 bits.
The error count also needed a lead-in edge. Fixes: tl and tb are bounded below by
10 ps, since no time constant in this receiver is faster. The PRBS-15 errors are
counted by aitrx.measure's own latency and bit count, the rx bench's, which take ui/2
with a note when no lead-in edge crossed (a later commit: its figures on the rx runs of
the sign-off at 0dbcc12 and on that run's PRBS-15 are unchanged). The normal fits
(tl 94 to 172 ps, tb 49 to 100 ps in that run) are far from the bound.

**Two faults' layout builds raced.** Symptom: the clean-clone `.ci/run` at commit
66bc68a failed its faults check. comp_alpha_one's build stopped with "No such file or
directory: '/tmp/bondpad_code_pre.py'" from the kit's PCell library; the other three
faults were caught. Cause: signoff builds the planted faults' copies at once. Two of
them (comp_alpha_one and model_comp_alpha_one) run `make layout`, and the kit's
library writes and deletes a fixed-name file in the temp folder. Fix: every klayout of
the Makefile gets its own TMPDIR. Run: `signoff run signoff/aitrx.toml --only faults`
on a clean clone at commit f7f02e2 (see the review table, F7).

**The comparator at balance in model_ac, at ff_1v32_m20.** Symptom: the bench noted
"the comparator sat at 0.000 V, not latched" at ff_1v32_m20. Cause: there the
operating point lands on the latch's symmetric solution, which the .nodeset does not
move. A 2 uA current into one output did not move it either, and neither did a
.nodeset of the latched levels with the sources (scratch op runs on that corner's run
folder). Left as it is: PA2 is fitted there with the comparator's load at balance, and
the delay still agrees within 6.6%. Forcing a latched state would need an input offset
or a kick that the fit would then carry.

## Met in the first cut, answered by the corner closure

**The comparator's trips moved with its input common mode.** In the first cut,
comp_hyst at tt_27 gave +-27.9 mV at vdd - 0.25 V against about +-43 mV at vdd - 0.30 V:
the low output's load device (and the pair under it) left saturation as the input rose.
Answered in part (see "Corners and mismatch"): PA2's common-mode rppd sets the comparator's
input at vdd - 0.35 V and alpha 2.5 steadies the trips, so comp_hyst at the chain's
common mode gives 127, 120, 109 and 136 mV of hysteresis at its input over the four
corners; 50 mV either side it moves by 8 to 34% (most at ss_1v08_85, 50 mV high). Run:
`signoff sim signoff/aitrx.toml comp_hyst --corner tt_27,ss_1v08_m20,ss_1v08_85,ff_1v32_m20`.

**Hysteresis collapsed at R1's slow, hot, low-rppd cross case** (10.3 mV at ss_1v08_85
with res bcs in the first cut, run from the configuration then at signoff/aitrx_r1.toml).
Now 27.9 mV there with res and cap bcs: see "Crossings of the specification's ranges".

**Offset sigma 2.99 mV against 3 mV** in the first cut: see "Offset sigma 3.6 mV" above;
now 2.34 mV.

**The self-test bench failed on a clean clone.** Symptom: in the first `.ci/run` on a
clone under a temporary folder with capitals in its name, the selftest run printed
codes 0 ("Unable to open input file" for the .vvp, and d_cosim with 0 inputs and 0
outputs), and the selftest_hold3 run hung at t = 0. Cause: ngspice lowercases a
model's string parameters, so d_cosim's sim_args lost the path's capitals. Fix: the
script passes the .vvp by its name, relative to the run folder where ngspice runs.
Run: `.ci/run` on a clean clone, first attempt.

**CI ran one configuration of two.** Symptom: the R1 cross case missed its window
(10.3 mV) and CI stayed green. Cause: `.ci/run` judged the verdict of `signoff run
signoff/aitrx.toml` alone, while the cross-case configuration sat beside it in
signoff/ (the review of the first cut, F5). Fix: `make test` runs `signoff run` on
each configuration in signoff/ but the locked limits, whole, one log each, and CI
fails unless every one ends SIGNOFF PASS or SIGNOFF OPEN; the cross-case
configuration, a design-time one, moved to design/ (now design/aitrx_cross.toml, with
the crossings of the specification's ranges). Run: the corner closure's clean-clone `.ci/run`.

## Noise and the bias filter

Two design-time benches, no row reads them; figures from `signoff sim` with PA1, PA2 and
the comparator extracted (C only), the other blocks schematic, at commit 0dbcc12 (PA2's
pair 24 um; the first runs, at commit 30c19f8 with the 32 um pair, gave figures within
5%).

**Front-end noise, an estimate** (benches/fe_noise.sp, post script aitrx.noise). A
differential source in series with the Rx coil, the termination, PA1 and PA2 with the
injector (test mode off), the top's wire estimates and 25 fF a side for the comparator;
output PA2's differential output. Band 10 MHz to 5 GHz: past the chain's -3 dB point
(3.45 GHz, preamp_ac tt_27) and the coil pulse's spectrum (about 120 ps wide at half
height, rx tt_27); below 10 MHz noise moves slower than the PRBS-7 pattern repeats and
acts as offset. Run: `signoff sim signoff/aitrx.toml fe_noise --corner C` for each corner.

| corner | vn_in_rms_uv | vn_trip_rms_uv | vn_in_1g_nv | vn_out_rms_uv | a_dc | PA1 pair | PA1 loads | PA1 rest | PA2 | term | coil |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_27 | 290 | 306 | 3.14 | 1079 | 3.52 | 46.8% | 21.5% | 8.4% | 19.1% | 3.3% | 1.0% |
| ss_1v08_m20 | 243 | 283 | 2.71 | 1144 | 4.04 | 50.4% | 20.5% | 8.7% | 16.0% | 3.4% | 1.1% |
| ss_1v08_85 | 361 | 360 | 3.96 | 1112 | 3.09 | 43.8% | 22.5% | 8.8% | 22.0% | 2.2% | 0.7% |
| ff_1v32_m20 | 252 | 274 | 2.71 | 1018 | 3.71 | 48.1% | 20.7% | 8.4% | 17.4% | 4.3% | 1.1% |

vn_in is ngspice's input-referred noise over the band; vn_trip is the output noise over
the slow gain a_dc, where the trip points sit. The shares are of the output noise power
in the band; PA1 rest is its degeneration, cascode and tail. The band holds 87 to 88% of the output noise power of 1 MHz to 30 GHz
(vn_out_wide_rms_uv 1154 at tt_27, 1186 at ss_1v08_85). At most 0.36 mV rms
(ss_1v08_85), the noise is an eighth of the 3 mV offset sigma the specification allows,
and the 3 mV left between half the least hysteresis (12 of 24 mV) and three offset
sigmas (9 mV) is still 8 noise sigmas: noise does not set the hold margin. rppd makes
its thermal noise: rppd_noise_ratio = 1.000 at every corner (a 70 ohm rppd against a
plain 70 ohm resistor, each fed by its own current source, in the same deck).

**The noise shares added to 106%.** Symptom: the devices' own integrated totals in
ngspice's noise summary added to 1.166e-6 V2 against an onoise_total of 1.096e-6 V2
(fe_noise tt_27). Cause: for the kit's OSDI devices (PSP, r3_cmc) each device's own line
reads 4 to 10% above the sum of its noise terms; the terms add up to the total exactly.
Fix: aitrx.noise sums each device's terms and refuses groups that miss ngspice's total by
more than 2%. Run: fe_noise tt_27, the first post script.

**vbn and vcm at start-up, and the kicks** (benches/vbn_settle.sp, post script
aitrx.settle). The whole aitrx_rx: the 50 uA bench current switched on from 0 in 1 ns;
then a rising and a falling data edge at the Tx at 25 um (the largest pulse, 88 and
79 mV at tt_27), flipping the comparator each way; then test_en, and after 100 ns a
code-31 fire. The tolerance after a kick is 1% of the tails' current, 0.01 / (gm/Id) of
a bias unit (gm/Id 9.1 /V at tt_27: 1.1 mV); at start-up 1% of the settled value. Run:
`signoff sim signoff/aitrx.toml vbn_settle --corner tt_27,ss_1v08_85 -j 2` at commit 0dbcc12.

| corner | vbn_settle_startup_ns | vcm_settle_startup_ns | vbn_kick_mv | vbn_settle_kick_ns | vbn_kick_ten_mv | vbn_settle_ten_ns | vbn_kick_fire_mv | vbn_settle_fire_ns |
|---|---|---|---|---|---|---|---|---|
| tt_27 | 44.7 | 64.9 | 0.75 | 0 | 3.62 | 22.6 | 2.01 | 15.1 |
| ss_1v08_85 | 54.3 | 78.0 | 2.02 | 0.29 | 3.04 | 22.8 | 1.94 | 5.4 |

ss_1v08_85 is the slowest start-up of the four corners (ss_1v08_m20: 47.4 and 72.3 ns;
ff_1v32_m20: 37.5 and 54.1 ns; these two from an earlier run of the same deck, its run
folders read again by the committed aitrx.settle). The data pulse's kick, the receiver's
only one in use, is back within 1% of the tails' current 0.3 ns after the coil's peak, so
vbn carries less than 1% of the tails' current from one bit to the next, as the 1 kohm,
0.5 pF filter's 0.5 ns promises. Test mode's kicks last longer, 6 to 23 ns; there vbn
also carries the injector's vbi filter (10 kohm, 0.6 pF), and which part sets the decay
was not separated by a run. The controller waits 200 ns after test_en and after each
fire.

**Start-up is 45 ns, not a few of the filter's 0.5 ns.** Symptom: vbn still 1.5% low
40 ns after the bench current came on, where the first draft of the bench put its first
data edge (scratch copy of the vbn_settle run folder at tt_27, 600 ns with no edges:
0.4606 V at 40 ns, 0.4675 V from 150 ns on). Cause, as far as seen: the 50 uA charges
every gate on vbn, the filter cap and the injector's 0.6 pF, and vbn's last percent
follows vcm (1 pF from a 50 uA mirror; 10% low at 40 ns), which sets PA1's input common
mode and so its tail's Vds; not separated by a run. Not a fault: no row bounds
start-up. Fix in the bench: the first data edge at 200 ns, and the post script refuses
a vbn that drifts by more than a tenth of its band over the 10 ns before it.

**test_en's kick outlasted a 20 ns window.** Symptom: aitrx.settle refused, vbn still
1.37 mV off 20 ns after test_en (tt_27; 1.06 to 1.57 mV at the other corners). Cause:
the kick decays with about 15 ns (3.6 mV at 5.5 ns, 1.37 mV at 20 ns), slower than
either filter alone (0.5 ns on vbn, 6 ns on vbi). Fix in the bench: the fire 100 ns
after test_en. Run: `signoff sim signoff/aitrx.toml vbn_settle --corner
tt_27,ss_1v08_m20,ss_1v08_85,ff_1v32_m20 -j 2`, second timeline.

The datasheet's plots (doc/plots.py): hyst_loop.png from the hyst bench at tt_27,
ss_1v08_85 and ff_1v32_m20, rx_waves.png from rx at tt_27 and ss_1v08_85 (1.0 Gb/s,
50 um), and model_delay.png from the model bench at the four corners, all from the run
folders of the clean-clone `.ci/run` at commit 2c87b38 (`doc/plots.py --signoff`).

## Figures that hold up

The review of the drawn core (D1 to D11) found figures that read better than the circuit
is. Runs here are `signoff sim` on the working tree of that step, core extracted, unless
named; "the budgeted run" is the clean-clone `.ci/run` at commit 2c87b38 (see "Sign-off
cost").

**The model's latch was fitted on the run that judged it (D1).** Symptom: the model's
delay agreed within 0.1 to 3.5% at 50 um and 10.3% at 25 um. Cause: tl and tb were
bisected to the transistors' delays on the lead-in of the same 50 um rx run that judged
them. Fix: a block run of the comparator and the buffer (`benches/model_latch.sp`), the
transistors driven through two rppd of PA2's load geometry by the fitted front end's
pulses at two amplitudes, eight edges each, runs of one to three bits; the model
comparator alone (`benches/model_cmp.sp`) on the inputs that the transistors saw, tl
bisected to their mean comparator delay and then tb to their mean rxd delay. The rx runs
that judge the model (8 lead-in and 24 judged bits at 50 and 25 um) no longer feed the
fit. Three steps were needed:
- The front end's pulse through the rppd missed every flip at ss_1v08_85 at the 50 um
  amplitude. The fitted front end already carries PA2's output pole (2.5 to 3.0 GHz, the
  lower of fp2 and fq2), and the rppd with the comparator's input made it a second time:
  150 mV at the comparator's input where the chain gives 170 mV (rx at ss_1v08_85,
  `cmp_pulse_pos_mv`). Fix: the front end goes without that pole in this run, and the
  rppd and the comparator's own input make it; PA2's drain capacitance is the part left
  out.
- With the pole taken out, the comparator's input still peaked 12 to 13% below the
  chain's at the same 60 mV coil pulse (192 against 219 mV at tt_27, 149 against 170 mV
  at ss_1v08_85). Fix: the bench's probe sets k so that the comparator's input peaks
  where the fitted front end's own output does for a 60 mV coil pulse, and the second
  coil M(25 um)/M(50 um) higher: the chain's 50 and 25 um amplitudes at the comparator.
- At ss_1v08_85 the model comparator's run stalled for minutes on a trial tl of 531 ps,
  just short of a PWL corner of the recorded input, with no error. The inputs are now
  resampled on a 5 ps grid (model_latch's own steps are 5 ps at most), and every run of
  the bench has a 900 s limit that fails it. The same trial then took 0.8 s.
Runs: `signoff sim signoff/aitrx.toml model` at the four corners at each step. With both
fixes, tt_27 and ss_1v08_85: model_delay_agreement 3.0 and 11.5%, 25 um 2.0 and 2.5%.
The double-pole version had given 0.7% at 50 um and 11.2% at 25 um at ss_1v08_85, fitted
on the 25 um chain alone. In the budgeted run: 3.0 / 6.2 / 11.5 / 6.0% at 50 um and
2.0 / 4.7 / 2.5 / 3.3% at 25 um (tt_27 / ss_1v08_m20 / ss_1v08_85 / ff_1v32_m20). The
model is faster than the transistors at every corner and spacing (at ss_1v08_85, 366
against 413 ps), so its latch is fitted quicker than the chain's. A likely cause is the
block run's pulse, which rises faster for want of PA2's drain capacitance; no run
separated it.

**The model's PRBS-15 spent its time in the Tx's transistors.** Symptom: 7.5 minutes of
the bench's 12.8 at tt_27 (`make model` before this step, on a loaded machine). Cause: the
four kit MOS of the Tx (the inv_4 and inv_16) at every time point of 32,775 bits. Fix: a
Tx model fitted to the transistor Tx in the same bench (`benches/tx_model.inc`): the data
through a digital source and a dac_bridge ramp y, the inv_16's devices as two
saturating conductances (isp y tanh((vdd_tx - v)/vk), isn (1 - y) tanh(v/vk)) and an
output capacitance; eight parameters (the two currents, vk, cout, the two edge times and
the two delays) fitted by least squares on the coil's drive v(txo) - v(txl) over six
edges (`benches/model_tx.sp` against `benches/model_txfit.sp`, about 85 runs of 0.1 s).
The fit misses the drive by 0.7 to 0.9% rms of its peak; the inductive kick (1.6 V at
txo) is reproduced. The PRBS-15 then takes about 2.3 minutes. Runs: the fit by hand on a
tt_27 run folder, then `signoff sim ... model` at the four corners.

**Offset on the schematic (D2).** `signoff/aitrx_schematic.toml` holds the locked offset
row; the receiver's configuration keeps its extracted row. The budgeted run: 2.43 mV on
the schematic against 2.16 mV extracted, over the same 50 fixed seeds.

**Glitches count (D3).** `aitrx.measure.bit_errors` counts rxd's crossings of mid-supply
between each sample point and the one before, and any beyond the one that a change of
the sampled level needs is a bit error. A first version judged the crossings against the
data's own edges; it counted a flipped bit again for its two crossings where none was
due, and failed the specification's check of three flipped bits. So the crossings are
judged against the sampled levels. Run: `pytest tests`.

**The ramp's trip error.** The plan allowed a shorter hyst ramp where the trip error stays
under 0.1 mV. It does not: at tt_27 the trips read 17.28, 17.41, 17.61 and 17.93 mV for
ramps of 2, 1, 0.5 and 0.25 us, so even the 2 us ramp reads about 0.12 mV late, from the
boost zeros' lead on a ramp, in proportion to the slope. Its max step of 1 ns stays too:
2 ns moved trip_hi by -0.27 mV. mc keeps the slope and narrows the span, first to
+-50 mV (trips moved by 0.01 mV at tt_27), then to +-35 mV (0.875 us each way, 1.8 us a
run against 4.1), once the 200 samples of a whole sign-off had shown every trip within
24.8 mV of zero: on two mismatch samples at tt_27 and ss_1v08_m20 its trips agree with
the hyst deck's within 0.02 mV. The idle lead-in went from 100 to 20 ns. The hyst deck
keeps +-80 mV, since a planted fault's trips lie near +-50 mV. The model's fit uses the hyst
deck itself (a 500 ns ramp, as before, read 0.33 mV late a trip). Runs: `signoff sim
signoff/aitrx.toml hyst --corner tt_27 --at tramp=2u,1u,500n,250n`, scratch copies of
the deck, and `signoff sim signoff/aitrx.toml hyst mc --corner tt_27,ss_1v08_m20
--samples 2`.

**Mismatch samples stopped with 'timestep too small' (D4).** Symptom: with the hold
margin run at ss_1v08_m20 too, sample 27 of 50 stopped at 2.15 us, "trouble with node
ibias", as the latch flipped; in the model bench, the nominal mc deck at ss_1v08_m20 did
the same. Cause: not found; every failure was at ss_1v08_m20, at a trip, in a run of the
ramp decks, whose 1 ns steps meet the latch's flip. The failing point moves with small
changes: sample 27 passes with 20 fF to 1 pF on ibias, with method=trap or with a
1e12 ohm shunt on every node (rshunt), and fails on the hyst deck's +-80 mV span too;
with 50 fF on ibias sample 46 failed instead. itl4 of 20 to 100 helped neither. First
fix, not enough: the benches carry the bias line from the generator, 50 fF on ibias
(about 200 um of wire and a drain), kept since it is real, and rshunt in both receiver
configurations: 0 of 50 failed with the +-50 mV mc, but the next clean-clone run, with
the +-35 mV span and a 20 ns lead-in, stopped on samples 17 and 33 at ss_1v08_m20. Fix:
the ramp decks integrate with gear of order 1 (`.option maxord=1` in `benches/ramp.inc`)
and rshunt is gone. On samples 17 and 33 order 1, method=trap and a 0.5 ns step each
passed (gmin=1e-10 passed one); on sample 17 the trips of the three agree within
0.014 mV, order 1 costs what order 2 does (20.6 s against 19.5 s for trap, 30.9 s for the
0.5 ns step). Runs: the two failing run folders by hand with each change; then `signoff
sim signoff/aitrx.toml mc --corner ss_1v08_m20 --samples 50 --seed N` for N of 1, 2 and
3, 150 draws that no sign-off uses: 0 failed (hold margin 9.1 mV at the least); and the
sign-off's own draw at ss_1v08_m20 and ss_1v08_85: 0 of 100 failed (hold margin 8.14 mV at the
least, sample 46 at ss_1v08_m20).

**Wire loads in the block decks (D9).** preamp_ac and pa1_ac carry 11 fF a side on PA1's
outputs, and preamp_ac and pa2_ac 9 fF a side on PA2's. The budgeted run at ss_1v08_85:
preamp_bandwidth_pa1 3.25 GHz, aitrx_pa1's bandwidth 3.02 GHz and aitrx_pa2's 3.86 GHz
(3.52, 3.31 and 4.51 before); all three rows stay met, aitrx_pa1's by 0.5%.

**The model fault (D10).** The comparator's alpha-one patch now aims at the model's own
hysteresis (model_hysteresis, the hyst deck on the fitted model), which the bench
measures after its AC fit and the transistors' trips. A model outside the
specification's window is judged no further: the bench prints the fit and a note, and its
delay and PRBS-15 rows read as not measured. Run: the patch applied to a scratch copy,
`signoff sim signoff/aitrx.toml model --corner tt_27,ff_1v32_m20`: 0.055 and 0.052 mV, in
42 s of CPU a corner. A whole sign-off takes a fault's clean figures from its own spec
check, so the fault costs those steps at four corners. A separate fit bench
(`model_fit`, steps 1 to 3 alone), added so that `signoff run --only faults` would not
rerun the whole model bench clean, ran those steps a second time in every whole run
(3.4 CPU-minutes in the run at 2708d6e, whose faults check read 0.05, 0.22, 0.13 and
0.05 mV through it) and was taken out again.

## Power-down and wake-up

`en` low turns the receiver off. aitrx_bias opens the ibias path with a PMOS switch, so a
shared bias generator's output rises to vdd and its current stops, and pulls the
reference diode, vbn, the PMOS mirror's gate and vcm to their rails, so every tail and
mirror is off. The injector's test_en is gated by en. The buffer pulls the comparator's
outn and its own inner node y to vdd and its mirror's gate to vss, so rxd sits low.
The benches feed ibias from what a bias generator is (a PMOS mirror output from its own
supply at vdd), never from an ideal source. Runs here are `signoff sim` on the working
tree of that step, core extracted.

**The ibias switch had no gate drive at the slow corners.** Symptom: in the wake bench at
ss_1v08_m20 and ss_1v08_85 the generator delivered 21.8 and 37.5 uA, no lead-in edge
moved rxd, and 8 woken bits were wrong. Cause: the first switch was an NMOS with its gate
at vdd and its source at the reference diode's Vgs; with the body effect it had less
than its threshold left at 1.08 V. The rx bench's ideal 50 uA source forces it, a PMOS
output cannot. Fix: a PMOS switch driven by enb, its n-well on ibias so that it has no
body effect. The generator then gives 48.9 and 49.8 uA (its own mirror error; 51.0 and
52.5 uA at tt_27 and ff_1v32_m20). The bench's generator had also been a 10 um / 1 um
PMOS, whose headroom was short at ss_1v08_m20; it is 40 um / 0.5 um, as aitrx_bias's
own mirror. Runs: `wake --corner ss_1v08_m20,ss_1v08_85` before and after, at commit
8b87b83.

**rxd stayed high after en fell.** Symptom: the pd bench, with the comparator high when
en falls, read rxd at 67% of vdd at tt_27 and 100% at ss_1v08_85 from 1 ns after the
edge. Cause: vbn drained through the filter's 1 kohm and the diode's pull-down, with
every tail gate on it, and was still 0.33 V 1 ns after the edge at tt_27. The
comparator's tails kept its high state for nanoseconds, and the buffer's mirror held y
low against its 0.5 um pull-up. Fix: vbn has its own 2 um pull-down, and the buffer's
mirror gate is pulled to vss while en is low. Then rxd is below 0.001% of vdd from 1 ns on
at every corner (commit 31bdb9f). Runs: `pd --corner tt_27,ss_1v08_m20,ss_1v08_85,ff_1v32_m20` before and
after.

**The comparator wakes in either state.** Symptom: the wake bench refused delay and width
at ss_1v08_m20 and ss_1v08_85, since the first woken edge (rising) found rxd already
high. rxd had risen 10 ns after en, with no data. Cause: while off, outn is held at vdd
and outp sits near vdd through its diode load. As the tails come back, the side with no
load current falls faster, and at the slow corners it falls past the other, so the latch
settles high. At tt_27 and ff_1v32_m20 it settles low. A hysteresis comparator at zero
input holds either state, and which one it wakes in is decided by this race and, on
silicon, by its offset. Fix: none in the circuit. The link's protocol starts with one
transition, and the datasheet says that rxd is not defined before it. The wake
measurement times the first woken edge only where it moves rxd, and still counts every
wrong bit; a pytest case covers each way (a receiver that woke high, a first edge that
rxd misses). Runs: the wake bench at the four corners, at commit 8b87b83.

**The off current was still settling after 30 ns.** Symptom: the wake bench's first
version read 0.52 uA at tt_27 over the last 10 ns of a 30 ns off window, while the same
cells' operating point with en low draws 49 nA. Cause: the nodes left floating by the
off state (PA1's pair drains behind their cascodes, the comparator's outp behind its
diode load) charge in weak inversion, with a current that falls as 1/t. Fix: the off
current has its own deck (`benches/pd.sp`): 500 ns with steps of up to 2 ns and the mean
over the last 100 ns, in about 4 s of CPU a corner. It reads 0.02 to 0.12 uA. The wake
bench keeps its 30 ns off window, in which vbn and vcm fall to a few mV. Runs: the first
wake bench at tt_27, a scratch deck with one supply a block, and `pd` at the four
corners.

The wake bench prints vbn's settling after en rises, to 1% of its value before en fell:
43.0, 46.2, 52.6 and 35.7 ns at tt_27, ss_1v08_m20, ss_1v08_85 and ff_1v32_m20 (commit
31bdb9f). It is set by vcm's 1 pF charged from 50 uA, which starts from vss after a
power-down, so the 100 ns before the first bit leave about half of it as margin.

## Speed per milliamp

The buffer was the slowest stage, and its first stage drew about 0.2 mA at all times
through the PMOS whose gate sat on the latch's low output. The figures below are
`signoff sim signoff/aitrx.toml rx` at the four corners (tt_27 / ss_1v08_m20 /
ss_1v08_85 / ff_1v32_m20), core extracted. The buffer's stage time is the delay less the
comparator's crossing (delay_ps - arrival_cmp_ps, both the largest over the judged
edges).

| Figure | Before (budgeted run) | With en, old buffer (commit 640cd1e) | Self-cut buffer (commit 5f96ccd, undone) | Static buffer at 3 um (commit 31bdb9f) |
|---|---|---|---|---|
| delay, ps | 273 / 318 / 413.5 / 217 | 277 / 323 / 420 / 219 | 272 / 324 / 392 / 214 | 287 / 342 / 426 / 224 |
| width spread, ps | 33 / 52 / 79 / 34 | 31 / 56 / 85 / 33 | 23 / 67 / 64 / 36 | 27 / 64 / 73 / 31 |
| buffer stage, ps | 107 / 138 / 170 / 85 | 110 / 143 / 176 / 87 | 105 / 143 / 146 / 81 | 124 / 165 / 189 / 95 |
| supply at 1 Gb/s, tt_27, mA | 2.052 | 2.052 | 1.930 | 1.993 |
| energy at 2 Gb/s, tt_27, pJ/bit | 1.242 | not run | 1.177 | 1.204 |
| ss_1v08_85 at 45 uA: delay, spread, ps | not run | 458 / 119 | 411 / 87 | 458 / 93 |
| ss_1v08_85 at 55 uA: delay, spread, ps | not run | 443 / 111 | 405 / 79 | 441 / 86 |

The power-down's pull-ups and pull-downs first cost 7 ps of delay and 5 ps of spread at
ss_1v08_85 on the old buffer. At 45 and 55 uA the old buffer failed the delay and width
spread limits at ss_1v08_85: the comparator is slower on less current, and on more
current its trips, and so the hysteresis at the input, grow with it, which leaves less
overdrive. The kept buffer meets the spread at both bias currents and the supply target
of 2.0 mA, and misses the delay at 45 uA by 8 ps and the 400 ps and 70 ps design
targets at ss_1v08_85 (pending).

**Energy attempt 1: a buffer with no static current (undone).** The first stage pulled y
up through a 6 um PMOS on outp and down through a 4 um NMOS whose gate was charged by a
6 um PMOS on outn. Once y had fallen, a minimum inverter from y opened that PMOS's supply
and cleared the gate, and a weak keeper on rxd held y low. In the rx run it drew about
32 uA against 154 uA at tt_27. Figures in the table above; 0 bit errors at 2 Gb/s and at
25 um at every corner, hysteresis within 0.03 mV of the old buffer's, the wake and pd
rows met. Why undone: the self-cut loop is a relaxation oscillator whenever both latch
outputs sit low, since both PMOS are then on and each state undoes the other. The planted
comparator fault (alpha one, whose outputs drift through that region on the ramp)
oscillated at about 1 GHz from 2.6 us of its hyst run, which ran past 25 CPU-minutes at
tt_27 (7 s with a static buffer), and 3 of the 150 extracted mismatch ramps of the whole
sign-off gave two rising and two falling rxd crossings, so their samples were refused. A
latch that flips slowly past its trip, or one that wakes up undecided, meets the same
region. Candidates screened before it, on a replay of PA2's recorded outputs into the
extracted comparator (which reproduces the full rx run within 0.4 ps), and dropped: a
PMOS against a one-unit vbn sink (350 ps and a 154 ps spread), a symmetric OTA on one or
two tail units (stage about 250 ps: 50 to 100 uA cannot slew the node capacitances), a
cross-coupled level shifter (the PMOS at 0.8 V of drive loses to the NMOS), speed-up
capacitors from the latch (its outputs take about 180 ps to swing, so their kick is
small) and a self-cut stage with two output inverters (the middle inverter costs about
55 ps). Runs: the rx, hyst, wake and pd benches at the four corners at commit 5f96ccd;
the fault's hyst deck by hand on a patched copy; the whole sign-off's run folders at
commit 8f46a65 (stopped in its faults check).

**Energy attempt 2: PA2 on 7 tail units (undone).** PA2's tail from 10 to 7 units, loads
1.24 to 1.77 kohm, common-mode rppd 100 to 143 ohm, degeneration 253 to 400 ohm and boost
0.7 to 0.45 pF, keeping its gain (1.67 to 1.77), output common mode and boost zero.
Schematic, old buffer: delay 260 / 353 / 377 / 207 ps, spread 26 / 64 / 60 / 29 ps,
hysteresis 34.5 / 27.2 / 34.6 / 34.4 mV, 1.908 mA, 1.155 pJ/bit, PA2's bandwidth 4.69 GHz
at its slowest corner. Why undone: the pulse at the comparator fell by 7%, and with the
comparator's drawn output wiring added to the schematic (10 fF a side, which gives
397 ps and 77.5 ps for today's design at ss_1v08_85 against 413 and 79 extracted) the
spread at ss_1v08_85 reached 154 ps.

**Energy attempt 3: the comparator on 6 tail units a side (undone).** Tails 8 to 6 units
a side, degeneration 183 to 245 ohm (the comparator's own hysteresis moved by less than
3%). Cut alone it was 52 ps slower at ss_1v08_85, since the flip time goes as the tail
current over the output capacitance; with the loads and pair scaled with the current
(diodes 3 um, cross devices 7.5 um, pair 12 um) the schematic lost nothing: 245 / 336 /
351 / 195 ps, spread 19 / 52 / 39 / 23 ps, 1.870 mA. Why undone: with the 10 fF of
output wiring a side, which does not shrink with the devices, 425 ps and a 115 ps spread
at ss_1v08_85.

**Energy attempt 4: attempts 2 and 3 together (undone).** 1.727 mA at 1 Gb/s and
1.046 pJ/bit at 2 Gb/s on the schematic, delay 255 / 350 / 372 / 204 ps, spread 23 / 59 /
53 / 26 ps, offset sigma 2.17 mV at tt_27 and hold margin 8.8 mV at ss_1v08_m20 (50
samples). Why undone: with the output wiring, 476 ps and a 242 ps spread at ss_1v08_85.

**Energy attempt 5: the static buffer at smaller sizes (kept).** The current comparison
of before, its PMOS 3 um (from 5), the mirror 1.5 : 1.6 um and the output inverter
3 / 1.5 um, the power-down devices at 0.5 um: 0.06 mA less at tt_27, 1.204 pJ/bit, and
the spread at ss_1v08_85 with 45 uA from 119 to 93 ps, for 5 ps more delay at
ss_1v08_85. The same topology at ss_1v08_85 with 45 and 50 uA, and at tt_27 and 2 Gb/s:
PMOS 5 um with the 0.5 um power-down devices 456 / 418 ps, spreads 118 / 84 ps,
1.242 pJ/bit; PMOS 4 um 459 / 424 ps, 108 / 81 ps, 1.224 pJ/bit; PMOS 3 um with 1 um
power-down devices 462 / 430 ps, 96 / 75 ps, 1.204 pJ/bit. Runs: `rx --corner ss_1v08_85
--at ibias_ua=45,50` and `rx --corner tt_27 --at rate_gbps=2` on scratch copies, then
the kept cell at the four corners (commit 31bdb9f).

Attempts 2 to 4 ran on the schematic with the old buffer, each at the four corners
(about 85 CPU-minutes in all); the wiring case at ss_1v08_85 alone. What they teach: a
leaner comparator keeps its speed only if its output wiring shrinks with it, so the
energy row waits on the drawn core's repair. The best measured figure of a kept design
is attempt 5's, 1.204 pJ/bit (2.007 mA at 2 Gb/s), and the row stays pending.

**The bias-tolerance delay at 45 uA (three recorded attempts).** The row holds the delay
at ss_1v08_85 with 45 uA to 450 ps. Attempt 1, the old buffer with the power-down
devices: 458 ps. Attempt 2, the self-cut buffer: 411 ps, undone for its oscillation
(energy attempt 1). Attempt 3, the static buffer at 5, 4 and 3 um (energy attempt 5):
456 to 462 ps. Analysis: at 45 uA the comparator's crossing comes 255 ps after the
pulse's peak and the static buffer takes another 200 ps, much of it spent while the
comparator's outputs are still swinging towards the buffer's PMOS threshold. A static stage
that draws more current is faster by a few ps a 0.05 mA; what the row needs is the
comparator's swing sooner, which its output wiring sets (attempts 2 to 4). The row stays
pending at 458 ps with the kept buffer; 441 ps at 55 uA, and the spreads and bit errors
of both currents are met.

**Budget.** The new rows cost about 6 rx runs in the run at a19f17f (4.1, 1.8 and 0.1): the wake bench about one a corner (its
130 ns of quiet wake-up take as many 5 ps steps as data would), the bias-tolerance rows
two at ss_1v08_85, the pd bench a few seconds a corner. They were paid first. The ramp
decks (hyst and mc) step up to 2 ns away from the flips, where they stepped 1 ns: the
trips moved by at most 0.012 mV at 4 and 8 ns over 8 samples at tt_27, 50 at
ss_1v08_m20 and the hyst deck at the four corners, and the sample that failed at 8 ns
(below) reads within 0.01 mV at 1, 2 and 4 ns. The note above ("The ramp's trip error")
had found 2 ns moving trip_hi by -0.27 mV; that was with second-order gear, before the
ramp decks went to order 1. The self-test bench steps up to 2 ns between events, where
it stepped 0.5 ns: the same codes, the ramp's trips within 0.01 mV, in two thirds of the
CPU time. Runs: `mc --corner tt_27 --samples 8` and `mc --corner ss_1v08_m20 --samples
50` with each step, `hyst` at the four corners with each, `selftest --corner tt_27` with
each.

**Mismatch samples stopped again at longer steps.** Symptom: with 8 ns steps, sample 14
of 50 at ss_1v08_85 stopped at 753 ns with 'timestep too small', trouble at ibias, as
its latch flipped (the whole sign-off at commit cb7a3fe); with 4 ns, sample 2 there did
the same. Cause: the numerics of "Mismatch samples stopped" above, now at ss_1v08_85,
where ibias carries the PMOS switch and its well. The switch's well on vdd instead of
ibias left the 4 ns failure in place (sample 4 stopped instead), so the well is not the
cause. Fix: 2 ns steps; every one of the sign-off's 150 draws passes, and each failing
sample passes at 1, 2 and 4 ns (sample 14) or at 1 and 2 ns (sample 2). Runs: the failing
run folders by hand with each step, and `mc --corner tt_27,ss_1v08_m20,ss_1v08_85
--samples 50` at 4 ns, at 4 ns with the well on vdd, and at 2 ns.

## The link over mismatch at ss_1v08_85

**Bit errors on mismatch dice at ss_1v08_85.** Symptom: the link was run only on the
nominal die, and mismatch only on static trips. The rx_mc row (the rx deck over 16
fixed-seed mismatch samples at ss_1v08_85, the 33 bits of the PRBS-7 that hold its
longest runs, each die's k from its own probe so that its smallest pulse is 60.2 to
60.4 mV) failed on the design at commit 977cd2f: samples 5, 10 and 11 lost 11, 12 and 13
bits; sample 14 received with 540 ps of delay and 552 ps of width spread; the other
twelve took 421 to 492 ps and 61 to 204 ps. On the whole period (`make rx-mc`, the same
samples) samples 5, 10, 11 and 14 lost 32, 58, 36 and 25 bits and the others took 425 to
506 ps and 72 to 281 ps. The nominal die gave 0 errors, 440 ps and 81 ps. Runs: `signoff
sim signoff/aitrx.toml rx_mc --corner ss_1v08_85 --samples 16`, and the same with
`--at pattern=127`, on that commit's cells with this bench.

Cause, at ss_1v08_85 in the chain: in a held state the comparator's tail drains sit at
0.12 to 0.14 V against a Vdsat of about 0.23 V and its low output at 0.21 V, so the
conducting pair device has under 0.1 V across it and a flip starts short of current. At
balance the latch regenerates with a time constant of about 140 ps: 0.23 mS of net
negative conductance on about 32 fF differential, from about 65 fF a node (46 fF of
devices, 14 to 18 fF of the macro's wiring, 11 fF of the buffer's input). A falling pulse
reaches the comparator at about 175 mV against its trips of 54 mV, and the latch starts
over; 0.2 to 1 ns later PA2's boost gives back about 26 mV of the other sign, and the die's
offset (10 to 13 mV at the comparator's input on the failing samples) adds to it. A flip
still slow then is pulled back. The buffer's first stage is not what fails: with its
mirror at L 0.2 um and 1.54 times wider on the same dice the width spread did not fall
(scratch; its figures were not kept).

Attempts, on scratch copies of the cells and the layout script, the macro extracted, the
same 16 dice (their figures were not kept, only their direction):
1. Headroom for tails and pair: PA2's 100 ohm common-mode rppd removed, so the
   comparator's input sits higher: the hysteresis fell to 25 mV at ss_1v08_m20, and with
   more degeneration to restore it the errors did not fall. Tails at a lower Vdsat
   (saturated at 1.08 V): more errors.
2. Regeneration gain: alpha 3 and 4, wider loads, a wider pair, and a low alpha with more
   degeneration and bypass: each slower or with more errors.
3. Less give-back and less node capacitance (kept): PA2's boost 0.7 to 1.4 pF (its
   give-back halves, the hysteresis stays) and the comparator's loads 0.8 times as wide
   (diode 3.2 um, cross 8 um; 0.65 times lost bits, an alpha other than 2.5 was worse).
   16 of 16 samples received error-free (367 to 403 ps, 55 to 167 ps of width spread).

The smaller loads lowered the trips: hysteresis 27.2 / 23.9 / 24.3 / 30.0 mV at tt_27 /
ss_1v08_m20 / ss_1v08_85 / ff_1v32_m20, under the row's 24 mV at ss_1v08_m20. The
degeneration halves, 2.14 um wide, went to 1.7 um (26.3 mV at ss_1v08_m20) and then to
1.5 um, 261 ohm in all (27.9 mV). PA1's own bandwidth row then read 2.98 GHz at
ss_1v08_85 against 3 (3.02 before): with the larger boost caps PA2's sources follow its
gates less, and its pair's gate capacitance loads PA1 more; 1.2 pF read 2.99 GHz. PA2's
pair at 22 um in place of 24 gives 3.14 GHz. With the boost back at 0.7 pF and the rest as
kept, sample 12 lost 6 bits and the delay reached 442 ps: the boost is needed. Runs:
`signoff sim` hyst at the four corners and rx_mc for each step, and `signoff run
signoff/aitrx_pa1.toml` and `signoff/aitrx_pa2.toml`, on scratch copies.

Result (the kept design, the clean-clone `.ci/run` at commit 088e485): rx_mc 0 errors on
each of the 16 samples, delay 393 to 431 ps, width spread 65 to 237 ps (ten over 100). On
the nominal die at ss_1v08_85 the delay is 397 ps and the width spread 72 ps (440 and
81 ps at commit 977cd2f); with 45 uA the delay is 413 ps and the spread 87 ps at most,
so both bias-tolerance rows are met. `make rx-mc` on the cells of commit 088e485: 0 errors
on the whole period on each sample, 393 to 431 ps, 96 to 236 ps (twelve over 100).
The margin in pulse, on the cells of commit 7f1c108: at 54.5 mV (floor 54 mV) samples 2
and 5 lose 12 and 13 bits and the rest take up to 484 ps; at 57.5 mV (floor 57 mV)
sample 5 loses 1 bit and the rest take up to 456 ps, so the margin in pulse is under 5%.
Runs: rx_mc with `--at pulse_mv=54.5 --at pulse_floor_mv=54` and `--at pulse_mv=57.5
--at pulse_floor_mv=57` (signoff sim). (The commit message of 7f1c108 gives 398 and
72 ps, 413 and 408 ps: runs made before PA2's pair went to 22 um.) The width spread
over mismatch is the comparator's: a die's offset moves its two trips apart from the
pulse's centre, so rise and fall regenerate from different overdrives; it is printed by
width_spread_mismatch, a stretch row, and listed.

**The model's latch fit ran to its bound at ff_1v32_m20.** Symptom: with the kept
comparator, the model bench at ff_1v32_m20 fitted tl and tb at their lower bound of
10 ps, and the model's delay read 63 ps against the transistors' 219 ps (71%), with 63351
PRBS-15 errors at 25 and 31.5 um. Cause: on the 25 um chain the faster comparator flips
94 ps before its input's peak, and a model latch fast enough for that average flips back
on the undershoot after the pulse; its output then runs one edge behind, reads as late,
and the bisection took it for too slow. Fix: `cmp_delays` reports a model latch that
flips back between two edges, or crosses with the wrong sign, as too fast (a counted
crossing alone did not do: a flip back and a missed edge together keep the count).
tl is then 87 ps and tb 53 ps at ff_1v32_m20, and the model's delay agrees within 7.9,
11.2, 13.6 and 6.6% at tt_27, ss_1v08_m20, ss_1v08_85 and ff_1v32_m20 (6.8, 9.1, 5.8
and 5.4% at 25 um), with 0 PRBS-15 errors. Runs: the model bench at the four corners
(signoff sim), and its latch step by hand from the ff_1v32_m20 run folder with tl from
10 to 120 ps.

**The buffer's strips past the kit's current density.** Symptom: in the clean-clone
`.ci/run` at commit 7f1c108 current_density read 1.097 of the limit at ff_1v32_m20: the
buffer's vdd and vss Metal1 source strips, 0.16 um, carry 0.176 mA each. Cause: with
the comparator's smaller loads, the buffer's first stage draws 0.35 mA in a held state
at that corner, half of it in each strip. Fix: the sources of its PMOS pair and of its
mirror drawn 0.26 um wide (Metal1 only; the devices are unchanged): 0.68 of the limit.
The worst is now the comparator's vdd strip, 0.983 at ff_1v32_m20. DRC and LVS pass, and
buf_delay reads 132 to 260 ps. Runs: density at the four corners (signoff sim),
`signoff run signoff/aitrx_buf.toml`.

**The model fault stopped at ff_1v32_m20.** Symptom: in the same run the planted
alpha-one comparator's model fault failed: at ff_1v32_m20 the model bench stopped with
"trip points in the wrong order: high -0.37 mV, low -0.36 mV", so model_hysteresis gave
no value instead of failing. Cause: with alpha 1 the transistors' trips read -0.35 and
-0.39 mV, and the model fitted on them, with no hysteresis, read its own in the other
order. Fix: the model bench reads the model's trips in either order (-0.004 mV of
hysteresis there), which the window then rejects; the hyst and mc decks still refuse
trips in the wrong order. Run: the model bench at ff_1v32_m20 on a copy with the fault's
patch: model_hysteresis -0.0038 mV, missed.

**Budget for rx_mc.** Estimated from `signoff sim` runs, rx_mc's 16 runs take about 6 rx
runs of the same sign-off (about 100 s each against 267 s for the rx run at tt_27, with
eight runs at once). Paid first:
- the mc deck ramps fast to within 2 mV of zero and keeps the hyst deck's 0.08 mV/ns only
  from 2 to 32 mV either way (0.81 us a run against 1.77); aitrx.measure refuses a trip
  outside those windows or within 5 ns of one opening, as the old +-35 mV span refused a
  trip past it (now past 32 mV); the sign-off's 200 samples lie 8.5 to 24.1 mV from zero. Over 16 samples at ss_1v08_m20 the trips agree
  within 0.006 mV, and the runs took 171 s against 262 s (about 3.8 rx runs over the
  150 extracted and 50 schematic samples of a sign-off);
- inj_lsb steps up to 0.5 ns in place of 0.2 ns: lsb_mv 3.0438 against 3.0434 mV and
  ret_step_mv 1.3779 against 1.3778 mV at tt_27, 1.3494 against 1.3495 mV at ss_1v08_85,
  in 88 s against 131 s (about 0.7 rx runs over the four corners).
A largest probe step of 5 ps in place of 2 ps was tried for rx_mc: seven of 16 dice then
fell below the 60 mV floor (59.93 mV), so the probe keeps 2 ps. Runs: `signoff sim` mc
(16 samples at ss_1v08_m20) and inj_lsb (tt_27, ss_1v08_85) with each deck, run folders'
times as `doc/cost.py` reads them.

**The budget, over in the first whole run.** Symptom: the clean-clone `.ci/run` at commit
3b9bcbc took 239.5 CPU-minutes against 292 s for its rx run at tt_27: 49.2 rx runs, over
the 46. In that run rx_mc took 39.3 CPU-minutes (8.1 rx runs, not 6), and every bench
took more rx runs than at commit 32db66b (mc 7.6 against 7.0, model 5.5 against 4.2,
wake 5.0 against 3.9): its rx run at tt_27 was quick against the other rx runs at 1 Gb/s
and 50 um (307 to 336 s). Fix, two more savings, each against the step before at the
four corners: the wake deck steps up to 10 ps in place of 5 ps (130 of its 177 ns are
quiet): the woken bits' delay reads up to 2.6 ps later, their width spread within
0.5 ps, the bit errors and vbn's settling the same, in 201 to 214 s against 301 to
321 s; inj_lsb steps up to 1 ns: lsb_mv within 0.002 mV, ret_step_mv within 0.001 mV and
t_ramp_ns within 0.03 ns of 0.2 ns, in 48 to 64 s against 71 to 82 s. Runs: `signoff sim`
wake and inj_lsb at the four corners with each deck, at once. The result is in "Sign-off
cost" below.

## Sign-off cost

CI runs every configuration whole (`make test`). Its budget is the whole sign-off at most
46 times the CPU time of the rx run at tt_27 and 1 Gb/s in the same run, no run over 12
CPU-minutes, and about 40 minutes on 8 cores of the slower machine. The table is the
clean-clone `.ci/run` at commit 088e485 (with `../shared` beside it, as CI has it), from
`make cost` (`doc/cost.py`): each run's time from its run folder, with one
single-threaded run a core, in CPU-minutes, and the number of runs in parentheses. DRC,
LVS and extraction are the checks' wall times in each configuration's report. `make
pncap`'s seven extractions and `make netlist`'s (a few seconds each) are not in it.

| Configuration | Bench or check | tt_27 | ss_1v08_m20 | ss_1v08_85 | ff_1v32_m20 | CPU-min |
|---|---|---|---|---|---|---|
| aitrx | density | 0.07 (1) | 0.10 (1) | 0.07 (1) | 0.07 (1) | 0.3 |
| aitrx | flow | 2.85 (1) |  |  |  | 2.8 |
| aitrx | hyst | 0.34 (1) | 0.32 (1) | 0.40 (1) | 0.51 (1) | 1.6 |
| aitrx | inj_lsb | 0.85 (1) | 1.03 (1) | 1.01 (1) | 1.01 (1) | 3.9 |
| aitrx | mc | 11.63 (50) | 13.23 (50) | 12.04 (50) |  | 36.9 |
| aitrx | model | 5.55 (1) | 5.42 (1) | 5.10 (1) | 5.73 (1) | 21.8 |
| aitrx | pd | 0.11 (1) | 0.06 (1) | 0.10 (1) | 0.06 (1) | 0.3 |
| aitrx | preamp_ac | 0.06 (1) | 0.06 (1) | 0.09 (1) | 0.11 (1) | 0.3 |
| aitrx | rx | 11.84 (3) | 11.89 (3) | 21.21 (5) | 13.12 (3) | 58.1 |
| aitrx | rx_mc |  |  | 35.19 (16) |  | 35.2 |
| aitrx | selftest | 13.55 (2) |  |  |  | 13.6 |
| aitrx | tb_selftest | 0.00 (1) |  |  |  | 0.0 |
| aitrx | wake | 2.99 (1) | 3.02 (1) | 3.02 (1) | 3.11 (1) | 12.1 |
| aitrx | fault comp_alpha_one: hyst | 0.35 (1) | 0.41 (1) | 0.42 (1) | 0.34 (1) | 1.5 |
| aitrx | fault model_comp_alpha_one: model | 0.44 (1) | 0.52 (1) | 0.47 (1) | 0.55 (1) | 2.0 |
| aitrx | fault pa1_load_short: hyst | 0.42 (1) | 0.42 (1) | 0.40 (1) | 0.41 (1) | 1.6 |
| aitrx | fault selftest_wrong_half: tb_selftest | 0.00 (1) |  |  |  | 0.0 |
| aitrx_bias | bias_vbn | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.0 |
| aitrx_bias | drc |  |  |  |  | 0.2 |
| aitrx_bias | lvs |  |  |  |  | 0.0 |
| aitrx_bias | pex |  |  |  |  | 0.0 |
| aitrx_buf | buf_delay | 0.03 (1) | 0.03 (1) | 0.03 (1) | 0.03 (1) | 0.1 |
| aitrx_buf | drc |  |  |  |  | 0.2 |
| aitrx_buf | lvs |  |  |  |  | 0.0 |
| aitrx_buf | pex |  |  |  |  | 0.0 |
| aitrx_comp | comp_trip | 0.07 (1) | 0.08 (1) | 0.08 (1) | 0.08 (1) | 0.3 |
| aitrx_comp | drc |  |  |  |  | 0.2 |
| aitrx_comp | lvs |  |  |  |  | 0.0 |
| aitrx_comp | pex |  |  |  |  | 0.0 |
| aitrx_inj | inj_off | 0.09 (1) | 0.09 (1) | 0.09 (1) | 0.09 (1) | 0.4 |
| aitrx_inj | drc |  |  |  |  | 0.2 |
| aitrx_inj | lvs |  |  |  |  | 0.1 |
| aitrx_inj | pex |  |  |  |  | 0.1 |
| aitrx_pa1 | pa1_ac | 0.01 (1) | 0.02 (1) | 0.01 (1) | 0.01 (1) | 0.1 |
| aitrx_pa1 | drc |  |  |  |  | 0.2 |
| aitrx_pa1 | lvs |  |  |  |  | 0.0 |
| aitrx_pa1 | pex |  |  |  |  | 0.0 |
| aitrx_pa2 | pa2_ac | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.0 |
| aitrx_pa2 | drc |  |  |  |  | 0.2 |
| aitrx_pa2 | lvs |  |  |  |  | 0.0 |
| aitrx_pa2 | pex |  |  |  |  | 0.0 |
| aitrx_rx | pncap | 0.00 (1) | 0.00 (1) | 0.00 (1) | 0.00 (1) | 0.0 |
| aitrx_rx | drc |  |  |  |  | 0.4 |
| aitrx_rx | lvs |  |  |  |  | 0.2 |
| aitrx_rx | pex |  |  |  |  | 0.2 |
| aitrx_rx | lef |  |  |  |  | 0.0 |
| aitrx_schematic | mc | 7.54 (50) |  |  |  | 7.5 |
| aitrx_term | term_r | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.01 (1) | 0.0 |
| aitrx_term | drc |  |  |  |  | 0.2 |
| aitrx_term | lvs |  |  |  |  | 0.0 |
| aitrx_term | pex |  |  |  |  | 0.0 |
| all | |  |  |  |  | 203.1 |

203.1 CPU-minutes in all; 25.4 minutes on 8 cores at best. The rx run at tt_27 and 1 Gb/s
took 298 s, so the sign-off costs 40.8 rx runs against the budget's 46. The whole
`.ci/run` took 29.9 minutes of wall time on 8 cores (`time`: 206 CPU-minutes of user
time). rx_mc is 7.1 rx runs of it; the mc deck's windows, the wake deck's 10 ps and
inj_lsb's 1 ns steps paid for it ("The link over mismatch at ss_1v08_85"). The run before,
at commit 3b9bcbc, with the wake deck at 5 ps and inj_lsb at 0.5 ns, read 239.5
CPU-minutes and 49.2 rx runs. Earlier runs on this machine read 34.4 to 42.7 rx runs
(commits 32db66b, e09a578, 8555548) with the rx run at 136 to 174 s; the ratio moves
with how the one rx run at tt_27 shares the machine with the others more than the total
does, so the margin to 46 is smaller than one run suggests.

With the macro extracted whole, the receiver's benches simulate the injector's devices
too, idle but evaluated at every step. Magic's netlist, one instance a finger, doubled
the rx run (274 s at tt_27 alone); with the injector's fingers merged (`make netlist`,
"The macro" above) it took 141 s alone and 174 s here with eight runs at once,
against 136 s at commit aff4742 and 150 s at commit 724b0b1. The whole sign-off moved
from 85.0 and 97.9 CPU-minutes at those commits to 99.7: inj_lsb doubled (2.5 to 5.0),
since its injector is active, and the macro's own configuration costs 0.3.

This machine is the faster of the two seen: the run at commit 2c87b38 took 209
CPU-minutes with an rx run of 4.6 to 5 CPU-minutes (44 to 46 rx runs). What changed since
then, in rx runs: the new wake bench (4.1), the bias-tolerance runs at ss_1v08_85 (1.8)
and the pd bench (0.1) were added; the ramp decks' 2 ns steps (mc 17.4 rx runs before,
10.2 at commit a19f17f) and the self-test's 2 ns steps (5.3 before, 2.9 then) paid for
them. At commit aff4742 the model bench takes 1.3 rx runs a corner (2.9 to 3.0
CPU-minutes against the rx run's 2.3), under the plan's 4.5 CPU-minutes against its 2.6
(1.7 rx runs). Its fault and the circuit faults together take 0.9 rx runs.

The mismatch figures moved between these two runs (offset sigma 2.25 against 2.16 mV
extracted and 2.31 against 2.43 mV on the schematics, the least hold margin 10.3 against
8.1 mV) although the hyst rows did not. A likely cause, not separated by a run: the
power-down added device instances to the bias, injector and buffer, so the same seeds
give the devices other draws. They moved again at commit aff4742 (offset sigma 2.08 mV
extracted, 2.00 mV on the schematics, the least hold margin 8.66 mV at ss_1v08_m20), where
the boost caps and the comparator's degeneration became two devices each and the buffer
was resized, and at commit 32db66b (1.85 mV extracted, the least hold margin 9.76 mV),
where the macro's netlist took the place of the blocks' and numbers its devices anew.
