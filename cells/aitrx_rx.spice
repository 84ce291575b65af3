* aitrx_rx: the analog top of the receiver. It only connects the blocks; each
* block's sizes are explained in its own file. signoff lists the leaf blocks and
* the benches include this file.
.subckt aitrx_rx coilp coiln rxd ibias en inj_code4 inj_code3 inj_code2 inj_code1 inj_code0
+ inj_pol inj_fire test_en vdd vss
* termination: sets the coil's common mode to vcm and damps the coil
xterm coilp coiln vcm vss aitrx_term
* bias: vbn for every tail from the 50 uA bench current, and vcm; en low turns every tail
* and mirror off through vbn and opens the ibias path
xbias ibias en vbn vcm vdd vss aitrx_bias
* two resistively loaded preamplifiers
xpa1 coilp coiln p1p p1n vbn vdd vss aitrx_pa1
xpa2 p1p p1n p2p p2n vbn vdd vss aitrx_pa2
* self-test injector on PA1's outputs, isolated by its series switches outside test mode
xinj p1p p1n inj_code4 inj_code3 inj_code2 inj_code1 inj_code0 inj_pol inj_fire test_en
+ en vbn vdd vss aitrx_inj
* hysteresis comparator and the CMOS output buffer
xcmp p2p p2n cp cn vbn vdd vss aitrx_comp
xbuf cp cn rxd en vdd vss aitrx_buf
* wire estimates, a side (the drawn blocks carry their own wiring once extracted):
* PA1 to PA2 and the injector, about 200 um of metal 2
cw1p p1p vss 11f
cw1n p1n vss 11f
* PA2 to the comparator, about 150 um
cw2p p2p vss 9f
cw2n p2n vss 9f
* comparator to buffer, about 60 um
cw3p cp vss 4f
cw3n cn vss 4f
.ends aitrx_rx
