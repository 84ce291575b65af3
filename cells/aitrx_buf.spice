* aitrx_buf: the comparator's differential outputs (about vdd-0.75 V low and vdd-0.3 V
* high at tt) to a rail-to-rail CMOS rxd that drives 20 fF. out is high when inp > inn.
* Stage 1 turns the two outputs into currents with a PMOS each, on while that output
* is low: inn's PMOS current is mirrored by N1/N2 to pull y down, inp's PMOS pulls y
* up (the inputs are crossed, so y falls when inp > inn). One inverter restores and
* drives rxd. P1 = P2; the mirror's gain sets rise against fall.
* First cut: a third stage (two inverters) cost 60 ps more at tt (scratch runs).
.subckt aitrx_buf inp inn out vdd vss
* P 3 um at minimum L: about 0.1 mA with the comparator output low; the gate loads the
* comparator by about 4 fF a side
xp1 a inn vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xp2 y inp vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* N mirror: diode 1.5 um, copy 1.6 um. The gain sets rise against fall, which counts
* twice in the width spread (review finding R2). rx tt_27, largest delays rise/fall:
* 1:1 gave 423/395 ps, 1:1.33 gave 366/447 ps, 1:1.07 gives 407/404 ps.
xn1 a a vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.68u ps=4.68u
xn2 y a vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.544p as=0.544p pd=3.78u ps=3.78u
* output inverter: P twice N for a mid-supply threshold, sized for 20 fF in about 40 ps
xip out y vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xin out y vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=4.68u ps=4.68u
* wire estimate
cw1 y vss 1f
.ends aitrx_buf
