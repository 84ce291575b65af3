* aitrx_pa2: second preamplifier. NMOS pair, rppd loads on a common-mode rppd, rppd
* source degeneration bypassed by a boost cap, tail mirrored from vbn. outp rises with inp.
* DC gain A2 = RL/(Rs + 1/gm) = 1240/(253 + 1/gm), 1.63 to 1.83 over corners (preamp_ac): rppd ratio (R1).
* Output common mode vdd - 0.35 V: the comparator's pair and tails keep some Vds there.
.subckt aitrx_pa2 inp inn outp outn vbn vdd vss
* loads: 1.24 kohm (w 2 um, R = (260*l + 66)/w), 0.23 mA a side: 0.29 V drop
xrl1 ptop outn vss rppd w=2e-6 l=9.28e-6 b=0 m=1
xrl2 ptop outp vss rppd w=2e-6 l=9.28e-6 b=0 m=1
* common mode: 100 ohm carries both sides, 46 mV lower output common mode, no differential gain
xrcm vdd ptop vss rppd w=4e-6 l=1.3e-6 b=0 m=1
* pair: 22 um x 0.22 um, PA1's load: small for PA1's 3 GHz with the 1.4 pF boost below
* (pa1_ac, extracted), area enough for offset (mc); no cascode (input at vdd - 0.24 V)
xm1 outn inp s1 vss sg13_lv_nmos w=22u l=0.22u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u
xm2 outp inn s2 vss sg13_lv_nmos w=22u l=0.22u ng=4 ad=4.18p as=5.83p pd=23.52u ps=35.12u
* degeneration: 253 ohm a side to one tail (tail mismatch stays common mode)
xrs1 s1 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
xrs2 s2 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
* boost: 1.4 pF in two 21.6 um halves, anti-parallel; zero near 225 MHz: keeps small the
* pulse's give-back after its peak, on which a slow latch at 1.08 V with a die's offset
* flips back (rx_mc); the self-test's steps still pass it (inj_lsb)
xcs1 s1 s2 cap_cmim w=21.6e-6 l=21.6e-6
xcs2 s2 s1 cap_cmim w=21.6e-6 l=21.6e-6
* tail: 10 units of w 4 um l 0.5 um from vbn, about 0.46 mA
xt tl vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
.ends aitrx_pa2
