* model_cmp: the model's comparator alone on PA2's differential output
* Run by python/aitrx/model.py to fit the latch's and the buffer's time constants. After this text
* come the aitrx_cmp card, the PWL source vd (PA2's output from the transistor rx
* run, lead-in), .param vcm2, .csparam tstopc and the corner's header.
.param vcm2 = 0.85
vdd vdd 0 {vdd}
bp p2p 0 v = {vcm2} + v(dp) / 2
bn p2n 0 v = {vcm2} - v(dp) / 2
ncmp p2p p2n rxd cp cn vdd 0 aitrx_cmp
crxd rxd 0 20f
.ic v(cp)=0.4 v(cn)={vdd-0.25}
.control
set num_threads=1
save v(rxd) v(cp) v(cn)
tran 1p $&tstopc 0 2p
write model_cmp.raw v(rxd) v(cp) v(cn)
.endc
