* model_prbs15: the receiver's model on a 2^15-1 PRBS, at 25, 31.5, 42 and 50 um at once
* Run by python/aitrx/model.py (the model bench), which puts a title before this text
* and, after it, the fitted .model cards of the receiver and the Tx, .param k60 (found by
* the rx bench's own probe on the model) and nbits, and the corner's parameters.
* One Tx coil couples to four Rx coils, each with its own model, in one run. Together the
* coils make the 50 um pulse 1.3 to 1.5%
* larger than its coil alone does (61.1 against 60.3 mV for the smaller sign, tt_27).
* The Tx is the model fitted to the transistor Tx in the same bench (tx_model.inc), its data
* an XSPICE digital source reading tx_bits.txt in the run folder (the rx bench's lead-in, then
* the PRBS). Only the four rxd are saved.
.param rate_gbps = 1
.param ui = {1e-9 / rate_gbps}
.param k60 = 0.15
.param t0_ui = 3
.param nbits = 32775
.include $ROOT/benches/link.inc
.include $ROOT/model/aitrx_rx_model.spice
.csparam tstopc = {(t0_ui + nbits + 2) * ui}
.csparam t0c = {t0_ui * ui}
.csparam uic = {ui}
.csparam vddc = {vdd}
.include $ROOT/benches/tx_model.inc
vdd vdd 0 {vdd}
vlo lo 0 0
* 25 um
lrx1 c1p c1a {lrx}
rrx1 c1a c1n {rrx}
kx1 ltx lrx1 {k60 * mratio_of(25)}
ib1 vdd ib1 50u
x25 c1p c1n rxd_25 ib1 vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
cr1 rxd_25 0 20f
* 31.5 um
lrx2 c2p c2a {lrx}
rrx2 c2a c2n {rrx}
kx2 ltx lrx2 {k60 * mratio_of(31.5)}
ib2 vdd ib2 50u
x31p5 c2p c2n rxd_31p5 ib2 vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
cr2 rxd_31p5 0 20f
* 42 um
lrx3 c3p c3a {lrx}
rrx3 c3a c3n {rrx}
kx3 ltx lrx3 {k60 * mratio_of(42)}
ib3 vdd ib3 50u
x42 c3p c3n rxd_42 ib3 vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
cr3 rxd_42 0 20f
* 50 um
lrx4 c4p c4a {lrx}
rrx4 c4a c4n {rrx}
kx4 ltx lrx4 {k60 * mratio_of(50)}
ib4 vdd ib4 50u
x50 c4p c4n rxd_50 ib4 vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
cr4 rxd_50 0 20f
* every latch starts low, as the rx bench starts the comparator
.ic v(x25.cp)=0.4 v(x25.cn)={vdd-0.25} v(x31p5.cp)=0.4 v(x31p5.cn)={vdd-0.25}
.ic v(x42.cp)=0.4 v(x42.cn)={vdd-0.25} v(x50.cp)=0.4 v(x50.cn)={vdd-0.25}
.control
set num_threads=1
save v(rxd_25) v(rxd_31p5) v(rxd_42) v(rxd_50)
tran 50p $&tstopc 0 250p
echo "ui=$&uic" > model_prbs15.meta
echo "t0=$&t0c" >> model_prbs15.meta
echo "vdd=$&vddc" >> model_prbs15.meta
write model_prbs15.raw v(rxd_25) v(rxd_31p5) v(rxd_42) v(rxd_50)
.endc
