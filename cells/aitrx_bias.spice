* aitrx_bias: the 50 uA reference diode (vbn) and the coil common mode vcm.
.subckt aitrx_bias ibias vbn vcm vdd vss
* Reference: the bench's 50 uA into one unit, w 4 um l 0.5 um. Every tail in the
* receiver is k of these units (same L), so every current is k x 50 uA.
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* vbn is the reference's gate through a 1 kohm rppd and 0.5 pF: a 32 MHz
* low-pass that keeps the tails' drain kick-back off the diode and its noise
* off the tails (no DC current flows in it).
xrvb ibias vbn vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xcvb vbn vss cap_cmim w=18.3e-6 l=18.3e-6
* One unit sinks 50 uA from the PMOS diode; the PMOS mirror sources 50 uA into vcm.
xm1 np ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS wide (40 um) so that it stays near weak inversion: its mirror copy keeps
* saturating with vdd - vcm down to about 0.15 V at ss_1v08_m20.
xp0 np np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xp1 vcm np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* vcm = Vgs of a replica of PA1's input device (same L, same current density:
* 80 um x 0.26 um at 0.26 mA -> 16 um at 50 uA, 8 um fingers) plus 50 uA x rh (4.95 kohm,
* w 1 um). rh covers PA1's degeneration drop (0.26 mA x 163 ohm) and leaves
* 0.19..0.23 V on PA1's tail over corners (preamp_ac);
* both drops are rppd times a mirrored current, so they track over corners.
xrep vcm vcm xs vss sg13_lv_nmos w=16u l=0.26u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u
xrh xs vss vss rppd w=1e-6 l=18.8e-6 b=0 m=1
* Decoupling: 1 pF cap_cmim (1.5 fF/um2), vcm source impedance about 6.5 kohm.
xcv vcm vss cap_cmim w=25.8e-6 l=25.8e-6
.ends aitrx_bias
