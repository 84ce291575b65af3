aitrx pd: supply current and rxd with en low, a live bias generator left on
* The receiver starts on with rxd high, so that rxd must fall when en falls (at 1 ns).
* The supply current is vdd's plus the current into ibias, averaged over the last
* 100 ns of 500; rxd is read from 1 ns after en falls. Nothing fast happens after the
* first nanoseconds, so the step may grow to 2 ns.
*
* ibias comes from what a bias generator is (benches/biasgen.inc).

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice

.csparam vddc = {vdd}

* Rx coil, outside the core, no Tx
lrx coilp rxl {lrx}
rrx rxl coiln {rrx}

vdd vdd 0 {vdd}
vlo lo 0 0
ven en 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
xdut coilp coiln rxd ibias en lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
.ic v(xdut.cp)={vdd-0.25} v(xdut.cn)=0.4

* bias generator
.include $ROOT/benches/biasgen.inc

.control
set num_threads=1
save v(rxd) i(vdd) i(vib)
tran 10p 500n 0 2n
let isup = -i(vdd) + i(vib)
meas tran isup_off avg isup from=400n to=500n
let rxd_abs = abs(v(rxd))
meas tran rxd_max max rxd_abs from=2.05n to=500n
meas tran rxd_before find v(rxd) at=0.9n
let off_supply_ua = abs(isup_off) * 1e6
let off_rxd_pct = rxd_max / vddc * 100
let rxd_high_before = rxd_before / vddc * 100
echo "rxd_before_pct = $&rxd_high_before"
echo "off_supply_ua = $&off_supply_ua"
echo "off_rxd_pct = $&off_rxd_pct"
.endc
.end
