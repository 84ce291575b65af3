* tx.inc: the Tx chiplet, shared by the rx bench and the model's PRBS-15 (bench only).
* The kit's sg13g2_inv_16, behind an sg13g2_inv_4 for a real edge, on its own supply
* {vdd_tx}, drives Ltx against a node held at vdd_tx/2, so the Tx current reverses at
* every data edge (review finding R2). Needs din (the data), link.inc and the kit's
* standard cells.
vddtx vtx 0 {vdd_tx}
vmid vmidtx 0 {vdd_tx / 2}
xd1 dinb din vtx 0 sg13g2_inv_4
xd2 txo dinb vtx 0 sg13g2_inv_16
ltx txo txl {ltx}
rtx txl vmidtx {rtx}
