* aitrx_bias: the 50 uA reference diode (vbn) and the coil common mode vcm.
.subckt aitrx_bias ibias vbn vcm vdd vss
* reference: the bench's 50 uA into one unit, w 4 um l 0.5 um; every tail is k of these
* units (same L), so every current is k x 50 uA
xm0 ibias ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* vbn filter: 1 kohm and 0.5 pF, a 320 MHz low-pass that keeps the tails' kick-back off
* the diode (no DC current flows in it)
xrvb ibias vbn vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xcvb vbn vss cap_cmim w=18.3e-6 l=18.3e-6
* one unit sinks 50 uA from the PMOS diode; the PMOS mirror sources 50 uA into vcm
xm1 np ibias vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS 40 um, near weak inversion: the copy saturates down to vdd - vcm = 0.15 V at ss_1v08_m20
xp0 np np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xp1 vcm np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
* vcm = Vgs of a replica of PA1's pair device (same L, same current density: 120 um at
* 0.26 mA -> 23 um at 50 uA) plus 50 uA x rh (4.95 kohm, w 1 um): rh covers PA1's
* degeneration drop (0.26 mA x 163 ohm) and leaves PA1's tail its Vds; both drops are
* rppd times a mirrored current, so they track over corners
xrep vcm vcm xs vss sg13_lv_nmos w=23u l=0.3u ng=3 ad=5.52p as=5.52p pd=32.11u ps=32.11u
xrh xs vss vss rppd w=1e-6 l=18.8e-6 b=0 m=1
* decoupling: 1 pF (1.5 fF/um2) on vcm's source impedance of about 6.5 kohm
xcv vcm vss cap_cmim w=25.8e-6 l=25.8e-6
.ends aitrx_bias
