* aitrx_pa2: second preamplifier. NMOS pair, rppd loads on a common-mode rppd, rppd
* source degeneration bypassed by a boost cap, tail mirrored from vbn. outp rises with inp.
* DC gain A2 = RL/(Rs + 1/gm) = 1240/(253 + 1/gm), 1.66 to 1.86 over corners: rppd ratio (R1).
* Output common mode vdd - 0.35 V: the comparator's pair and tails keep some Vds there.
.subckt aitrx_pa2 inp inn outp outn vbn vdd vss
* loads: 1.24 kohm (w 2 um, R = (260*l + 66)/w), 0.23 mA a side: 0.29 V drop
xrl1 ptop outn vss rppd w=2e-6 l=9.28e-6 b=0 m=1
xrl2 ptop outp vss rppd w=2e-6 l=9.28e-6 b=0 m=1
* common mode: 100 ohm carries both sides, 46 mV lower output common mode, no differential gain
xrcm vdd ptop vss rppd w=4e-6 l=1.3e-6 b=0 m=1
* pair: 24 um x 0.22 um, PA1's load: small for PA1's 3 GHz (3.5 GHz at ss_1v08_85,
* extracted), area enough for offset (2.16 mV sigma at the input, all blocks); no
* cascode (input at vdd - 0.24 V)
xm1 outn inp s1 vss sg13_lv_nmos w=24u l=0.22u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xm2 outp inn s2 vss sg13_lv_nmos w=24u l=0.22u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* degeneration: 253 ohm a side to one tail (tail mismatch stays common mode)
xrs1 s1 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
xrs2 s2 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
* boost: 0.7 pF in two 15.26 um halves, anti-parallel; zero near 450 MHz; kept small, since the self-test steps
* pass through it
xcs1 s1 s2 cap_cmim w=15.26e-6 l=15.26e-6
xcs2 s2 s1 cap_cmim w=15.26e-6 l=15.26e-6
* tail: 10 units of w 4 um l 0.5 um from vbn, about 0.46 mA
xt tl vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
.ends aitrx_pa2
