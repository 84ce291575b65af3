* aitrx_pa1: first preamplifier. NMOS pair, cascode, rppd loads, rppd source
* degeneration, tail mirrored from vbn. outp rises with inp.
* Gain A1 = RL/(Rs + 1/gm) = 735/(163 + 1/gm) = 1.53..1.76 over corners (preamp_ac).
* Output node about 60 fF (PA2 pair 38, injector switch 5, wire 3, cascode and
* loads): RL 735 ohm puts its -3 dB at 2.96..3.24 GHz over corners.
* Junction areas and perimeters are the kit's own per-finger values.
.subckt aitrx_pa1 inp inn outp outn vbn vdd vss
* Loads: 735 ohm rppd, R = (260*l + 66)/w in um (fe_char): 0.27 mA x 735 ohm
* = 0.20 V drop, PA1 output common mode vdd-0.19..vdd-0.23 V over corners.
* w 2 um: 0.14 mA/um in the poly, and little parasitic capacitance.
xrl1 vdd outn vss rppd w=2e-6 l=5.4e-6 b=0 m=1
xrl2 vdd outp vss rppd w=2e-6 l=5.4e-6 b=0 m=1
* Cascode, gate at vdd: hides the pair's 80 um of drain (about 50 fF with Miller)
* from the output node. 12 um: larger adds its own drain to the output, smaller
* takes the pair's Vds below 0.12 V at ss_1v08_m20 (Vgs rises).
xc1 outn vdd d1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
xc2 outp vdd d2 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* Input pair, 80 um x 0.26 um: sqrt(2)*3.9 mV*um/sqrt(W*L) = 1.2 mV from Vt, but the
* kit also draws L with 2 nm sigma, not scaled by area, which at L 0.13 um tripled
* it (fe_offset: PA1 alone 2.8 mV at 0.13 um, 1.75 mV at 0.26 um, 20 samples).
* Its gate capacitance loads only the 70 ohm termination. 10 fingers of 8 um.
* Separate instances, so that each draws its own mismatch.
xm1 d1 inp s1 vss sg13_lv_nmos w=80u l=0.26u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
xm2 d2 inn s2 vss sg13_lv_nmos w=80u l=0.26u ng=10 ad=15.2p as=17.6p pd=83.8u ps=100.4u
* Degeneration, 163 ohm rppd per side to one tail: gm*Rs about 0.6 halves the
* gain's dependence on gm. One tail keeps the tail's mismatch common mode (two
* tails with Rs between the sources would add dI*Rs of offset). Costs 43 mV of
* headroom, which vcm (aitrx_bias) carries.
xrs1 s1 tl vss rppd w=2e-6 l=1.0e-6 b=0 m=1
xrs2 s2 tl vss rppd w=2e-6 l=1.0e-6 b=0 m=1
* Tail: 12 units of w 4 um l 0.5 um (one finger a unit) from vbn. At its 0.19..0.23 V
* of drain voltage a unit gives about 44 of its 50 uA: 0.50..0.54 mA.
* High-frequency boost: 0.5 pF cap_cmim (18.3 um square) between the sources shorts
* the degeneration above about 1 GHz, so a 200 ps coil pulse sees gm*RL (about 2.9)
* where the slow ramp that sets the hysteresis sees RL/(Rs + 1/gm) (1.66): the pulse at
* PA1's output rose from 83 to 111 mV at tt_27 (rx scratch runs). The boost sits before
* the injector, so the self-test steps see flat gains.
xcs s1 s2 cap_cmim w=44.7e-6 l=44.7e-6
xt tl vbn vss vss sg13_lv_nmos w=48u l=0.5u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u
.ends aitrx_pa1
