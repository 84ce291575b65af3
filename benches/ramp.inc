* ramp.inc: the slow differential ramp of the hyst and mc decks. The deck gives vspan,
* tsettle, its ramp source vramp (from b to coiln) and its slow windows t_up0 to t_up1
* (rising) and t_dn0 to t_dn1 (falling), and includes link.inc and the top. The ramp sits in
* series with the Rx coil. The coil and the termination divide it, so every trip point is
* read as v(coilp) - v(coiln), the receiver's own input (R6); aitrx.measure refuses a trip
* outside its window. At -vspan the comparator has one state only, so the run starts in a
* known state.
.csparam vddc = {vdd}
.csparam tstopc = {t_dn1}
.csparam tup0c = {t_up0}
.csparam tup1c = {t_up1}
.csparam tdn0c = {t_dn0}
.csparam tdn1c = {t_dn1}

vdd vdd 0 {vdd}
* bias current, and its line from the generator: about 200 um of wire and a drain
ib vdd ibias 50u
cib ibias 0 50f
vlo lo 0 0
lrx coilp a {lrx}
rrx a b {rrx}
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
echo "t_up0=$&tup0c" >> hyst.meta
echo "t_up1=$&tup1c" >> hyst.meta
echo "t_dn0=$&tdn0c" >> hyst.meta
echo "t_dn1=$&tdn1c" >> hyst.meta
write hyst.raw v(coilp) v(coiln) v(rxd)
.endc
