* model_latch: the comparator and the buffer on pulses of the chain's shape, for the model's latch
* Run by python/aitrx/model.py (the model bench), which puts a title and the cells before this
* text, writes latch_bits.inc (the data's PWL) into the run folder, and puts the fitted
* aitrx_fe card and the corner's header after the text.
* The transistor Tx drives two Rx coils, each into the fitted front end (aitrx_fe) less PA2's
* output pole. Its output reaches a transistor comparator through two rppd of PA2's load
* geometry, PA2's output resistance, which with a wire estimate (9 fF; the macro extracts
* about 6) and the comparator's own input makes that pole again; each comparator drives a
* buffer and 20 fF. A probe over the lead-in sets k so that the first comparator's input
* peaks, for the smaller sign, where the front end's own output does for a 60 mV coil
* pulse: the chain's pulse at 50 um.
* The second coil's k is M(25 um)/M(50 um) times larger: the chain's pulse at 25 um.
.param ui = 1n
.param kc = 0.05
.include $ROOT/benches/link.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include latch_bits.inc
.include $ROOT/benches/tx.inc
.csparam t0c = {t0_ui * ui}
.csparam uic = {ui}
.csparam tstopc = {(t0_ui + nbits + 1) * ui}
.csparam vddc = {vdd}
.csparam kprobec = {kc}
vdd vdd 0 {vdd}
* chain 1: 50 um
lrx1 c1p c1a {lrx}
rrx1 c1a c1n {rrx}
kx1 ltx lrx1 {kc}
nfe1 c1p c1n f1p f1n 0 aitrx_fe
xs1p f1p i1p 0 rppd w=2e-6 l=9.28e-6 b=0 m=1
xs1n f1n i1n 0 rppd w=2e-6 l=9.28e-6 b=0 m=1
cw1p i1p 0 9f
cw1n i1n 0 9f
ib1 vdd ib1 50u
cib1 ib1 0 50f
xb1 ib1 vdd vbn1 vcm1 vdd 0 aitrx_bias
xc1 i1p i1n cp1 cn1 vbn1 vdd 0 aitrx_comp
cw3p1 cp1 0 4f
cw3n1 cn1 0 4f
xbf1 cp1 cn1 rxd1 vdd vdd 0 aitrx_buf
cr1 rxd1 0 20f
* chain 2: 25 um
lrx2 c2p c2a {lrx}
rrx2 c2a c2n {rrx}
kx2 ltx lrx2 {kc * mratio_of(25)}
nfe2 c2p c2n f2p f2n 0 aitrx_fe
xs2p f2p i2p 0 rppd w=2e-6 l=9.28e-6 b=0 m=1
xs2n f2n i2n 0 rppd w=2e-6 l=9.28e-6 b=0 m=1
cw2p i2p 0 9f
cw2n i2n 0 9f
ib2 vdd ib2 50u
cib2 ib2 0 50f
xb2 ib2 vdd vbn2 vcm2 vdd 0 aitrx_bias
xc2 i2p i2n cp2 cn2 vbn2 vdd 0 aitrx_comp
cw3p2 cp2 0 4f
cw3n2 cn2 0 4f
xbf2 cp2 cn2 rxd2 vdd vdd 0 aitrx_buf
cr2 rxd2 0 20f
* both comparators start low, as the rx bench starts its own
.ic v(cp1)=0.4 v(cn1)={vdd-0.25} v(cp2)=0.4 v(cn2)={vdd-0.25}
.control
set num_threads=1
save v(c1p) v(c1n) v(f1p) v(f1n) v(i1p) v(i1n) v(cp1) v(cn1) v(rxd1) v(i2p) v(i2n) v(cp2) v(cn2) v(rxd2)
* probe: the lead-in's first rising and first falling edge, as rx does, at the coil, at the
* front end's output and at the comparator's input
let tprobe = t0c + 8 * uic
tran 2p $&tprobe
let vd = v(c1p) - v(c1n)
let vf = v(f1p) - v(f1n)
let vi = v(i1p) - v(i1n)
let ta = t0c
let tb = t0c + uic
meas tran ppos max vd from=$&ta to=$&tb
meas tran fpos max vf from=$&ta to=$&tb
meas tran ipos max vi from=$&ta to=$&tb
let ta = t0c + 7 * uic
let tb = t0c + 8 * uic
meas tran pneg min vd from=$&ta to=$&tb
meas tran fneg min vf from=$&ta to=$&tb
meas tran ineg min vi from=$&ta to=$&tb
let kblock = kprobec * 0.06 / min(ppos, -pneg) * min(fpos, -fneg) / min(ipos, -ineg)
echo "k_block = $&kblock"
alterparam kc = $&kblock
reset
tran 2p $&tstopc 0 5p
echo "ui=$&uic" > model_latch.meta
echo "t0=$&t0c" >> model_latch.meta
echo "vdd=$&vddc" >> model_latch.meta
write model_latch.raw v(i1p) v(i1n) v(cp1) v(cn1) v(rxd1) v(i2p) v(i2n) v(cp2) v(cn2) v(rxd2)
.endc
