* ramp.inc: the slow differential ramp of the hyst and mc decks (needs vspan, tramp,
* link.inc and the top). The ramp sits in series with the Rx coil, from -vspan to
* +vspan and back over tramp each way. The coil and the termination divide it, so
* every trip point is read as v(coilp) - v(coiln), the receiver's own input (R6).
* At -vspan the comparator has one state only, so the run starts in a known state.
.param tsettle = 20n
.csparam vddc = {vdd}
.csparam tstopc = {tsettle + 2 * tramp}

vdd vdd 0 {vdd}
* bias current, and its line from the generator: about 200 um of wire and a drain
ib vdd ibias 50u
cib ibias 0 50f
vlo lo 0 0
lrx coilp a {lrx}
rrx a b {rrx}
vramp b coiln pwl(0 {-vspan} {tsettle} {-vspan} {tsettle + tramp} {vspan} {tsettle + 2 * tramp} {-vspan})
xdut coilp coiln rxd ibias vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
* start the comparator low (data idles low, the ramp starts low): a failed or
* symmetric operating point would leave the latch metastable
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

* gear of order 1: at second order one or two mismatch samples in 50 at ss_1v08_m20 stopped
* with 'timestep too small' as the latch flipped; the trips move by 0.01 mV
.option maxord=1

.control
set num_threads=1
save v(coilp) v(coiln) v(rxd)
* steps up to 2 ns (0.16 mV of ramp) away from the flips, whose own steps are a few ps:
* the trips move by 0.01 mV at most against 1 ns, with 40% fewer time points. At 4 and
* 8 ns one sample in 150 stopped with 'timestep too small' at ss_1v08_85 as its latch flipped
tran 1n $&tstopc 0 2n
echo "vdd=$&vddc" > hyst.meta
write hyst.raw v(coilp) v(coiln) v(rxd)
.endc
