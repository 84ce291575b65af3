aitrx hyst: slow differential ramp, both trip points read at the receiver input
* A differential ramp in series with the Rx coil, -80 mV to +80 mV and back over
* 2 us each way. The coil and the termination divide it, so every trip point is
* read as v(coilp) - v(coiln), the receiver's own input (review finding R6).
* The same deck serves the mc bench: signoff gives each run one mismatch sample.
* At -80 mV the comparator has one state only, so the run starts in a known state.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param tsettle = 100n
.param tramp = 2u
.csparam vddc = {vdd}
.csparam tstopc = {tsettle + 2 * tramp}

vdd vdd 0 {vdd}
ib vdd ibias 50u
vlo lo 0 0
lrx coilp a {lrx}
rrx a b {rrx}
vramp b coiln pwl(0 -0.08 {tsettle} -0.08 {tsettle + tramp} 0.08 {tsettle + 2 * tramp} -0.08)
xdut coilp coiln rxd ibias lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
* start the comparator low (data idles low; the ramp starts at -80 mV): a failed or
* symmetric operating point would leave the latch metastable
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

.control
set num_threads=1
save v(coilp) v(coiln) v(rxd)
tran 1n $&tstopc 0 1n
echo "vdd=$&vddc" > hyst.meta
write hyst.raw v(coilp) v(coiln) v(rxd)
.endc
.end
