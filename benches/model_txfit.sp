* model_txfit: the Tx model alone on the pattern of model_tx
* Run by python/aitrx/model.py at each step of the Tx model's fit: it writes tx_bits.txt
* (the pattern as a d_source file, edges moved by the trial delays) and puts the trial
* .model dsrc and dacb and .param isp isn vk cout, then the corner's header, after this text.
.param ui = 1n
.include $ROOT/benches/link.inc
.include $ROOT/benches/tx_model.inc
.control
set num_threads=1
save v(txo) v(txl)
tran 1p $&tstopc 0 5p
set wr_singlescale
wrdata model_txfit.txt v(txo) v(txl)
.endc
