* aitrx_rx: the analog top of the receiver. It only connects the blocks; each
* block's sizes are explained in its own file. signoff lists the leaf blocks and
* the benches include this file.
.subckt aitrx_rx coilp coiln rxd ibias inj_code4 inj_code3 inj_code2 inj_code1 inj_code0
+ inj_pol inj_fire test_en vdd vss
* termination: sets the coil's common mode to vcm and damps the coil
xterm coilp coiln vcm vss aitrx_term
* bias: vbn for every tail from the 50 uA bench current, and vcm
xbias ibias vbn vcm vdd vss aitrx_bias
* two resistively loaded preamplifiers
xpa1 coilp coiln p1p p1n vbn vdd vss aitrx_pa1
xpa2 p1p p1n p2p p2n vbn vdd vss aitrx_pa2
* self-test injector on PA1's outputs, isolated by its series switches outside test mode
xinj p1p p1n inj_code4 inj_code3 inj_code2 inj_code1 inj_code0 inj_pol inj_fire test_en
+ vbn vdd vss aitrx_inj
* hysteresis comparator and the CMOS output buffer
xcmp p2p p2n cp cn vbn vdd vss aitrx_comp
xbuf cp cn rxd vdd vss aitrx_buf
 * wire estimate: PA1 to PA2 and the injector, about 150 um of metal 2 a side
cw1p p1p vss 8f
cw1n p1n vss 8f
* wire estimate: PA2 to the comparator, about 100 um a side
cw2p p2p vss 6f
cw2n p2n vss 6f
* wire estimate: comparator to buffer, about 30 um a side
cw3p cp vss 2f
cw3n cn vss 2f
.ends aitrx_rx
