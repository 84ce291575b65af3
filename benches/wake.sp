aitrx wake: power-down and wake-up, from the steady state through en low and back
* The receiver starts on and takes the lead-in's PRBS-7 bits, which give the steady
* latency. en falls 2 ns after the lead-in's last edge and stays low for 30 ns, long
* enough for vbn and vcm to fall to a few mV. en rises, and the first of 32 PRBS-7 bits
* comes 100 ns later (benches/wake_bits.inc). The woken bits are sampled with the steady
* latency and judged as the rx bench judges its bits (aitrx.measure wake).
*
* ibias comes from what a bias generator is (benches/biasgen.inc).
* k is set as in the rx bench: a probe over the lead-in makes the smaller pulse sign
* 60 mV at 50 um.

.param ui = 1n
.param kc = 0.05

.include $ROOT/benches/link.inc
.include $ROOT/benches/wake_bits.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/aitrx_rx.spice

.csparam t0c = {t0_ui * ui}
.csparam uic = {ui}
.csparam toffc = {(t0_ui + off_ui) * ui}
.csparam tonc = {(t0_ui + on_ui) * ui}
.csparam tstopc = {(t0_ui + nbits + 2) * ui}
.csparam vddc = {vdd}
.csparam kprobec = {kc}

* Tx chiplet
.include $ROOT/benches/tx.inc

* Rx coil, outside the core
lrx coilp rxl {lrx}
rrx rxl coiln {rrx}
kx ltx lrx {kc}

* receiver, test mode off
vdd vdd 0 {vdd}
vlo lo 0 0
ven en 0 pwl(0 {vdd} {(t0_ui + off_ui) * ui} {vdd} {(t0_ui + off_ui) * ui + 50p} 0
+ {(t0_ui + on_ui) * ui} 0 {(t0_ui + on_ui) * ui + 50p} {vdd})
xdut coilp coiln rxd ibias en lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

* bias generator
.include $ROOT/benches/biasgen.inc

.control
set num_threads=1
save v(coilp) v(coiln) v(rxd) v(en) i(vib) v(xdut.vbn) v(xdut.p2p) v(xdut.p2n) v(xdut.cp) v(xdut.cn)
* probe: the lead-in's first rising edge (after idle) and first falling edge (after 7 ones)
let tprobe = t0c + 8 * uic
tran 2p $&tprobe
let vd = v(coilp) - v(coiln)
let ta = t0c
let tb = t0c + uic
meas tran ppos max vd from=$&ta to=$&tb
let ta = t0c + 7 * uic
let tb = t0c + 8 * uic
meas tran pneg min vd from=$&ta to=$&tb
let k60 = kprobec * 0.06 / min(ppos, -pneg)
echo "k60 = $&k60"
alterparam kc = $&k60
reset
* steps up to 10 ps: 130 of the run's 177 ns are quiet; against 5 ps the woken bits'
* delay reads up to 2.6 ps later and their width spread within 0.5 ps, in two thirds
* of the time
tran 2p $&tstopc 0 10p
* the generator's current while on
let ta = t0c - uic
meas tran igen_on avg i(vib) from=$&uic to=$&ta
let ibias_ua = igen_on * 1e6
echo "ibias_ua = $&ibias_ua"
echo "ui=$&uic" > wake.meta
echo "t0=$&t0c" >> wake.meta
echo "t_off=$&toffc" >> wake.meta
echo "t_on=$&tonc" >> wake.meta
echo "vdd=$&vddc" >> wake.meta
write wake.raw v(coilp) v(coiln) v(rxd) v(en) v(xdut.vbn) v(xdut.p2p) v(xdut.p2n) v(xdut.cp) v(xdut.cn)
.endc
.end
