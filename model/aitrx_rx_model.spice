* aitrx_rx as its Verilog-A model (model/aitrx_rx.va): the transistor top's ports and
* nodes, so that the rx bench runs it unchanged in place of cells/aitrx_rx.spice.
* The .model cards aitrx_fe and aitrx_cmp come from the model bench's fit at the
* corner (python/aitrx/model.py). Test mode and the power-down are not modelled: their
* pins are left open.
.subckt aitrx_rx coilp coiln rxd ibias en inj_code4 inj_code3 inj_code2 inj_code1 inj_code0
+ inj_pol inj_fire test_en vdd vss
nfe coilp coiln p2p p2n vss aitrx_fe
ncmp p2p p2n rxd cp cn vdd vss aitrx_cmp
* the bias diode at its 50 uA, about 0.5 V
rbias ibias vss 10k
.ends aitrx_rx
