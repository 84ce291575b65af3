* aitrx_pa2: second preamplifier. NMOS pair, rppd loads, rppd source degeneration,
* tail mirrored from vbn. outp rises with inp.
* Gain A2 = RL/(Rs + 1/gm) = 1240/(253 + 1/gm) = 1.69..1.88 over corners (preamp_ac).
.subckt aitrx_pa2 inp inn outp outn vbn vdd vss
* Loads: 1.24 kohm rppd (w 2 um, R = (260*l + 66)/w): 0.21..0.25 mA x 1.24 k gives
* the output common mode vdd-0.25..vdd-0.28 V, inside the comparator's
* vdd-0.35..vdd-0.15 window. Output node about 40 fF (comparator estimate 25,
* wire 3, drains, loads): -3 dB at 3.03..3.78 GHz over corners.
xrl1 ptop outn vss rppd w=2e-6 l=9.28e-6 b=0 m=1
xrl2 ptop outp vss rppd w=2e-6 l=9.28e-6 b=0 m=1
xrcm vdd ptop vss rppd w=4e-6 l=1.3e-6 b=0 m=1
* Input pair: 24 um x 0.18 um. It is PA1's load (about 38 fF a side at 0.13 um),
* so its area is bought with PA1's bandwidth: L 0.13 um left PA2 about 2.5 mV
* referred to the input (the kit's unscaled 2 nm L sigma), L 0.26 um cost PA1
* 0.4 GHz; 0.18 um gives PA1+PA2 2.7 mV sigma and PA1 3.0 GHz (fe_offset,
* preamp_ac). No cascode: PA2's input sits at vdd-0.2 V, where a cascode with
* its gate at vdd left the pair 0.13 V of Vds.
xm1 outn inp s1 vss sg13_lv_nmos w=24u l=0.18u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xm2 outp inn s2 vss sg13_lv_nmos w=24u l=0.18u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* Degeneration, 253 ohm rppd per side to one tail (tail mismatch stays common
* mode); gm*Rs about 0.55. Its bootstrap of Cgs is worth about 7% of PA1's bandwidth.
xrs1 s1 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
xrs2 s2 tl vss rppd w=2e-6 l=1.69e-6 b=0 m=1
* Tail: 10 units of w 4 um l 0.5 um from vbn (one finger a unit), 0.42..0.52 mA.
* High-frequency boost: 0.3 pF cap_cmim (14 um square) between the sources: the chain's
* pulse at the comparator rose from 120 to 150 mV at tt_27 (rx scratch runs), the
* overdrive the latch needs to flip within about 120 ps. It overshoots the self-test's
* step edges too; the selftest bench shows what that costs.
xcs s1 s2 cap_cmim w=18.3e-6 l=18.3e-6
xt tl vbn vss vss sg13_lv_nmos w=40u l=0.5u ng=10 ad=7.6p as=8.8p pd=43.8u ps=52.4u
.ends aitrx_pa2
