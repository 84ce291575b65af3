* tx_model.inc: the Tx chiplet as a model fitted to its transistors, for the model's PRBS-15.
* The data (XSPICE digital source dsrc, its edges moved by the driver's fitted delays) become
* y, 0 to 1, through ramps of the driver's fitted edge times (dac_bridge dacb). The inv_16's
* two devices are saturating conductances, each on as far as y lets it, and its output
* carries cout. Needs .model dsrc and dacb, .param isp isn vk cout, and link.inc.
adata [dd] dsrc
adac [dd] [y] dacb
vddtx vtx 0 {vdd_tx}
vmid vmidtx 0 {vdd_tx / 2}
bp vtx txo i = v(y) * {isp} * tanh((v(vtx) - v(txo)) / {vk})
bn txo 0 i = (1 - v(y)) * {isn} * tanh(v(txo) / {vk})
cout txo 0 {cout}
ltx txo txl {ltx}
rtx txl vmidtx {rtx}
