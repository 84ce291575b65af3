* aitrx_buf: the comparator's outputs to a rail-to-rail rxd on 20 fF
.subckt aitrx_buf inp inn out en vdd vss
* Stage 1 pulls y up through xp2 while inp is low and down through xn2 while inn is low.
* xn2's gate (drive) is charged by xp1 only until y has fallen: cut then opens xp1's
* supply and clears drive, so neither state of the latch draws a static current.

* pull-up
* 6 um at minimum L: the falling edge of rxd in about 50 ps at tt; 6 fF on the latch output
xp2 y inp vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u

* pull-down and its gate
* xp1 the size of xp2, so both latch outputs carry the same gate
xp1 drive inn top vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* switch wider than xp1: at full gate drive its drop barely slows drive's rise
xps top cut vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
* diode 0.5 um: sinks xp1's leakage while idle and takes little of its current on an edge
xn1 drive drive vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* clear 0.5 um: empties drive before the next edge, so xp2 meets no fight
xna drive cut vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* 4 um: the rising edge of rxd against xp2, which is still turning off
xn2 y drive vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* keeper and cut
* keeper 0.3 um x 0.5 um holds y low against xp2's leakage once drive is cleared; weak
* enough that xp2 overpowers it at once
xk y out vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
* Keep this inverter at minimum size. It loads y little, and its slow rise (about 150 ps
* into xps's gate) lets xn2 finish pulling y low before drive is cleared.
xcp cut y vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xcn cut y vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u

* output inverter
* N 2.5 um against P 3.5 um: the rise of rxd comes about 8 ps later than its fall, which
* offsets the comparator's own later falling crossing and balances the widths
xip out y vdd vdd sg13_lv_pmos w=3.5u l=0.13u ng=1 ad=1.19p as=1.19p pd=7.68u ps=7.68u
xin out y vss vss sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u

* off
* With en low, inn and y are pulled to vdd, so rxd sits low, and outp rises towards vdd
* through its own diode load. A dummy of the same size (gate at vdd) keeps the two latch
* outputs' capacitance equal.
xeun inn en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xdup inp vdd vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* drive cleared while off, so xp1's leakage through the closed switch cannot bias xn2 on
xebp enb en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xebn enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xnd drive enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.087p as=0.087p pd=1.18u ps=1.18u
xeuy y en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* wire estimate
cw1 y vss 1f
.ends aitrx_buf
