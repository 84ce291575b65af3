* model_tx: the Tx chiplet on transistors, a short pattern, for the Tx model's fit
* Run by python/aitrx/model.py (the model bench), which writes tx_bits.inc (the pattern's
* PWL) into the run folder and puts the corner's header after this text. v(txo) - v(txl)
* is the coil's drive, L di/dt, which the Tx model must reproduce.
.param ui = 1n
.include $ROOT/benches/link.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include tx_bits.inc
.include $ROOT/benches/tx.inc
.csparam tstopc = {(t0_ui + nbits + 1) * ui}
.control
set num_threads=1
save v(txo) v(txl)
tran 1p $&tstopc 0 2p
set wr_singlescale
wrdata model_tx.txt v(txo) v(txl)
.endc
