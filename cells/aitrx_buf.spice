* aitrx_buf: the comparator's outputs (about vdd - 0.87 V low, vdd - 0.2 V high) to a rail-to-rail
* rxd driving 20 fF. out is high when inp > inn. Stage 1 compares two currents: each
* PMOS is on while its gate's output is low; inn's current, mirrored by N1/N2, pulls y
* down against inp's PMOS pulling y up. One inverter restores and drives rxd.
.subckt aitrx_buf inp inn out en vdd vss
* P 4 um at minimum L: about 0.23 mA at tt_27 with its gate low and about 5 fF on each comparator
* output; sized with the buffer's own wiring extracted (y and a carry 4 to 5 fF); its and the
* mirror's sources drawn 0.26 um wide, for the 0.35 mA of a held state at ff_1v32_m20
xp1 a inn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
xp2 y inp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.76p as=1.36p pd=4.76u ps=9.36u
* N mirror 2 : 2.2 um: the ratio balances rise against fall, which counts twice in the
* width spread (R2); 1.0 and 1.2 spread the widths more at ss_1v08_85 with 45 uA
xn1 a a vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u
xn2 y a vss vss sg13_lv_nmos w=2.2u l=0.13u ng=2 ad=0.418p as=0.748p pd=2.96u ps=5.76u
* output inverter: P twice N for a mid-supply threshold, 20 fF in about 35 ps
xip out y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xin out y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u
* off (en low): inn (the comparator's outn) and y pulled to vdd (y by 1 um: it must beat xn2 while
* the comparator still holds, within 1 ns at ss_1v08_85) and the mirror's gate a to
* vss, so rxd falls at once, even while the comparator still holds its high state, and
* no stage-1 path conducts once it has let go; outp rises to a PMOS threshold below vdd
* through its own diode load. A dummy of the same size (gate at vdd) keeps the two latch
* outputs' capacitance equal
xiep enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xien enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xeun inn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdup inp vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xeuy y en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xeda a enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
.ends aitrx_buf
