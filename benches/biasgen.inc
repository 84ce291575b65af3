* biasgen.inc: the bias generator that feeds ibias in the pd and wake decks (bench only).
* 50 uA into a PMOS diode on its own supply at vdd, mirrored 1:1 into ibias through vib,
* the current that counts. Its current stops as ibias rises to vdd once the receiver opens
* its path, which an ideal source's would not. w 40 um l 0.5 um as aitrx_bias's own PMOS
* mirror: 48.9 to 52.5 uA over the corners (the wake bench's ibias_ua).
vgen vgen 0 {vdd}
xgd gd gd vgen vgen sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
igen gd 0 50u
xgo gout gd vgen vgen sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
vib gout ibias 0
* the line from the generator: about 200 um of wire and a drain
cib ibias 0 50f
