* aitrx_rx: the analog top of the receiver. It only connects the blocks; each
* block's sizes are explained in its own file. Drawn as the macro by
* layout/aitrx_top.py, which carries the wiring between blocks.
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
.ends aitrx_rx
