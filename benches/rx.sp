aitrx rx: PRBS-7 from a kit inverter through the coil pair into the receiver
* The Tx chiplet (bench only) is benches/tx.inc: the Rx coil sees one pulse per
* transition of either sign (review finding R2). The Tx supply never counts in
* supply_ma (R9): that is the receiver's vdd source, which also feeds the 50 uA
* bench current into ibias.
*
* k is set at each corner with one scaling step: a probe run over the lead-in
* measures both pulse signs at v(coilp) - v(coiln) (R6) with the starting k, and the
* full run uses k60 * M(spacing) / M(50 um), where k60 makes the smaller sign
* pulse_mv (60 mV) at 50 um. A k60 given as a parameter (the model bench's second spacing, on
* the same corner and cells) skips the probe. Figures come from aitrx.measure.
*
* pattern = 33 runs the mismatch bench's shorter pattern in place of the whole period:
* the same lead-in, then 33 bits that hold the PRBS's longest runs. A run whose smallest
* judged pulse falls below pulse_floor_mv is refused by aitrx.measure.

.param rate_gbps = 1
.param ui = {1e-9 / rate_gbps}
.param kc = 0.05
.param k60_given = 0
.param ibias_ua = 50
.param pattern = 127
.param pulse_mv = 60
.param pulse_floor_mv = 0

.include $ROOT/benches/link.inc
.include $ROOT/benches/prbs7.inc
.include $ROOT/benches/prbs7_short.inc
.param nbits = {pattern == 33 ? nbits_short : nbits_prbs}
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/aitrx_rx.spice

.csparam t0c = {t0_ui * ui}
.csparam uic = {ui}
.csparam tstopc = {(t0_ui + nbits + 2) * ui}
.csparam vddc = {vdd}
.csparam ratec = {rate_gbps}
.csparam mratioc = {mratio}
.csparam kprobec = {kc}
.csparam k60c = {k60_given}
.csparam patternc = {pattern}
.csparam nbitsc = {nbits}
.csparam pulsec = {pulse_mv}
.csparam floorc = {pulse_floor_mv}

* Tx chiplet
.include $ROOT/benches/tx.inc

* the Tx data: the whole period, or (pattern = 33) the shorter pattern
.param use_short = {pattern == 33 ? 1 : 0}
bdata din 0 v = use_short * v(dshort) + (1 - use_short) * v(dprbs)

* Rx coil, outside the core
lrx coilp rxl {lrx}
rrx rxl coiln {rrx}
kx ltx lrx {kc}

* receiver, test mode off
vdd vdd 0 {vdd}
* bias current (50 uA, 45 to 55 uA in the datasheet's conditions), and its line from the
* generator: about 200 um of wire and a drain
ib vdd ibias {ibias_ua * 1u}
cib ibias 0 50f
vlo lo 0 0
xdut coilp coiln rxd ibias vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
* start the comparator low (data idles low; the ramp starts at -80 mV): a failed or
* symmetric operating point would leave the latch metastable
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

.control
set num_threads=1
if mratioc < 0
  echo "rx: spacing_um has no entry in benches/link.inc"
  quit 1
end
save v(coilp) v(coiln) v(rxd) i(vdd) v(xdut.p2p) v(xdut.p2n) v(xdut.cp) v(xdut.cn)
* probe: the lead-in's first rising edge (after idle) and first falling edge (after 7 ones)
if k60c > 0
  let k60 = k60c
else
  let tprobe = t0c + 8 * uic
  tran 2p $&tprobe
  let vd = v(coilp) - v(coiln)
  let ta = t0c
  let tb = t0c + uic
  meas tran ppos max vd from=$&ta to=$&tb
  let ta = t0c + 7 * uic
  let tb = t0c + 8 * uic
  meas tran pneg min vd from=$&ta to=$&tb
  let k60 = kprobec * pulsec * 1e-3 / min(ppos, -pneg)
end
let kuse = k60 * mratioc
echo "k60 = $&k60"
alterparam kc = $&kuse
reset
tran 2p $&tstopc 0 5p
let vd = v(coilp) - v(coiln)
let ta = t0c
let tb = t0c + uic
meas tran pulse_pos max vd from=$&ta to=$&tb
let ta = t0c + 7 * uic
let tb = t0c + 8 * uic
meas tran pulse_neg min vd from=$&ta to=$&tb
let pulse_pos_mv = pulse_pos * 1000
let pulse_neg_mv = -pulse_neg * 1000
echo "pulse_pos_mv = $&pulse_pos_mv"
echo "pulse_neg_mv = $&pulse_neg_mv"
* the same two pulses at the comparator's input, against its trips (review finding R4)
let vc = v(xdut.p2p) - v(xdut.p2n)
let ta = t0c
let tb = t0c + uic
meas tran cmp_pos max vc from=$&ta to=$&tb
let ta = t0c + 7 * uic
let tb = t0c + 8 * uic
meas tran cmp_neg min vc from=$&ta to=$&tb
let cmp_pulse_pos_mv = cmp_pos * 1000
let cmp_pulse_neg_mv = -cmp_neg * 1000
echo "cmp_pulse_pos_mv = $&cmp_pulse_pos_mv"
echo "cmp_pulse_neg_mv = $&cmp_pulse_neg_mv"
echo "ui=$&uic" > rx.meta
echo "t0=$&t0c" >> rx.meta
echo "vdd=$&vddc" >> rx.meta
echo "rate_gbps=$&ratec" >> rx.meta
echo "pattern=$&patternc" >> rx.meta
echo "nbits=$&nbitsc" >> rx.meta
echo "pulse_floor_mv=$&floorc" >> rx.meta
write rx.raw v(coilp) v(coiln) v(rxd) i(vdd) v(xdut.p2p) v(xdut.p2n) v(xdut.cp) v(xdut.cn)
.endc
.end
