* aitrx_pa1: first preamplifier. NMOS pair, cascode, rppd loads, rppd source
* degeneration bypassed by a boost cap, tail mirrored from vbn. outp rises with inp.
* DC gain A1 = RL/(Rs + 1/gm) = 735/(163 + 1/gm), 1.5 to 1.8 over corners: rppd ratio (R1).
* Pulse gain gm*RL, about 2.9: the boost cap shorts Rs above 160 MHz.
* Junction areas and perimeters: the kit's per-finger values.
.subckt aitrx_pa1 inp inn outp outn vbn vdd vss
* loads: 735 ohm, R = (260*l + 66)/w in um; 0.27 mA x 735 ohm = 0.2 V drop; w 2 um for low capacitance
xrl1 vdd outn vss rppd w=2e-6 l=5.4e-6 b=0 m=1
xrl2 vdd outp vss rppd w=2e-6 l=5.4e-6 b=0 m=1
* cascode, gate at vdd: hides the pair's drain (about 50 fF with Miller); 12 um keeps the
* pair's Vds above 0.12 V at ss_1v08_m20
xc1 outn vdd d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xc2 outp vdd d2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* pair: 80 um x 0.26 um, 10 fingers: L 0.26 um against the kit's area-free 2 nm L sigma;
* its gate loads only the 70 ohm termination; separate instances, separate mismatch
xm1 d1 inp s1 vss sg13_lv_nmos w=80u l=0.26u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xm2 d2 inn s2 vss sg13_lv_nmos w=80u l=0.26u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
* degeneration: 163 ohm a side to one tail (tail mismatch stays common mode); gm*Rs about 0.6
xrs1 s1 tl vss rppd w=2e-6 l=1.0e-6 b=0 m=1
xrs2 s2 tl vss rppd w=2e-6 l=1.0e-6 b=0 m=1
* boost: 3 pF (44.7 um square), zero at 1/(2 pi 3 pF 326 ohm) = 160 MHz: the 70 ps coil
* pulse sees gm*RL, the slow ramp RL/(Rs + 1/gm); a low zero spreads the undershoot thin;
* before the injector, so the self-test steps see the flat gain
xcs s1 s2 cap_cmim w=44.7e-6 l=44.7e-6
* tail: 12 units of w 4 um l 0.5 um from vbn, about 0.5 mA
xt tl vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
.ends aitrx_pa1
