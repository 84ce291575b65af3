* model_cmp: the model's comparator alone on the comparator inputs of model_latch
* Run by python/aitrx/model.py to fit the latch's and the buffer's time constants. After this
* text come the aitrx_cmp card, the PWL sources vd1 and vd2 (the differential inputs that the
* transistor comparators saw in model_latch), .param vcm2, .csparam tstopc and the header.
.param vcm2 = 0.85
vdd vdd 0 {vdd}
bp1 p1 0 v = {vcm2} + v(d1) / 2
bn1 n1 0 v = {vcm2} - v(d1) / 2
ncmp1 p1 n1 rxd1 cp1 cn1 vdd 0 aitrx_cmp
crxd1 rxd1 0 20f
bp2 p2 0 v = {vcm2} + v(d2) / 2
bn2 n2 0 v = {vcm2} - v(d2) / 2
ncmp2 p2 n2 rxd2 cp2 cn2 vdd 0 aitrx_cmp
crxd2 rxd2 0 20f
.ic v(cp1)=0.4 v(cn1)={vdd-0.25} v(cp2)=0.4 v(cn2)={vdd-0.25}
.control
set num_threads=1
save v(rxd1) v(cp1) v(cn1) v(rxd2) v(cp2) v(cn2)
tran 1p $&tstopc 0 5p
write model_cmp.raw v(rxd1) v(cp1) v(cn1) v(rxd2) v(cp2) v(cn2)
.endc
