* aitrx_pa1: first preamplifier. NMOS pair, cascode, rppd loads, rppd source
* degeneration bypassed by a boost cap, tail mirrored from vbn. outp rises with inp.
* DC gain A1 = RL/(Rs + 1/gm) = 899/(163 + 1/gm), 2.0 to 2.3 over corners: an rppd ratio (R1).
* Pulse gain gm*RL: the boost cap shorts Rs above 120 MHz.
* Junction areas and perimeters: the kit's per-finger values.
.subckt aitrx_pa1 inp inn outp outn vbn vdd vss
* loads: 899 ohm, R = (260*l + 66)/w in um; 0.26 mA x 899 ohm = 0.23 V drop; w 2 um for low capacitance
xrl1 vdd outn vss rppd w=2e-6 l=6.66e-6 b=0 m=1
xrl2 vdd outp vss rppd w=2e-6 l=6.66e-6 b=0 m=1
* cascode, gate at vdd: hides the pair's drain (about 50 fF with Miller); 12 um leaves the
* pair 0.12 V of Vds at ss_1v08_m20
xc1 outn vdd d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xc2 outp vdd d2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* pair: 120 um x 0.3 um, 12 fingers: area for offset (0.9 mV sigma), L against the
* kit's area-free 2 nm L sigma; its gate loads only the 70 ohm termination
xm1 d1 inp s1 vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
xm2 d2 inn s2 vss sg13_lv_nmos w=120u l=0.3u ng=12 ad=22.8p as=25.8p pd=124.6u ps=145.2u
* degeneration: 163 ohm a side to one tail (tail mismatch stays common mode); 4 um x 2.25 um,
* since its mismatch times the side current is offset
xrs1 s1 tl vss rppd w=4e-6 l=2.25e-6 b=0 m=1
xrs2 s2 tl vss rppd w=4e-6 l=2.25e-6 b=0 m=1
* boost: 4 pF in two 36.47 um halves, anti-parallel so each side gets one bottom plate; zero at
* 1/(2 pi 4 pF 326 ohm) = 122 MHz: the 70 ps coil
* pulse sees gm*RL, the slow ramp RL/(Rs + 1/gm); a low zero spreads the undershoot thin;
* before the injector, so the self-test steps see the flat gain
xcs1 s1 s2 cap_cmim w=36.47e-6 l=36.47e-6
xcs2 s2 s1 cap_cmim w=36.47e-6 l=36.47e-6
* tail: 12 units of w 4 um l 0.5 um from vbn, about 0.5 mA
xt tl vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
.ends aitrx_pa1
