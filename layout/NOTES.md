# Layout notes (PA1, PA2, comparator)

Design failures and findings met while drawing the core, for the design notes:
symptom, cause, fix, and the run that showed it. "Scratch" runs are copies of a
signoff run folder with one change, named so that the step can be repeated.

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
