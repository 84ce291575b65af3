* aitrx_bias: the 50 uA reference diode (vbn), the coil common mode vcm, and the enable.
.subckt aitrx_bias ibias en vbn vcm vdd vss
* enable: en low opens the ibias path, so a shared generator's output rises to vdd and
* stops, and pulls the diode's gate, the PMOS mirror and vcm to their rails
xien_p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xien_n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* series switch: a PMOS, since an NMOS with its source at the diode's Vgs has no gate drive
* left at 1.08 V; its n-well on ibias takes the body effect away. 8 um: its drop comes off
* the generator's headroom only (vbn is taken behind it)
xsw nd enb ibias ibias sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
* reference: the bench's 50 uA into one unit, w 4 um l 0.5 um; every tail is k of these
* units (same L), so it carries k times a unit's current, 0.86 to 0.90 of ibias at the tails'
* 0.2 to 0.25 V of Vds (bias_vbn)
xm0 nd nd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xpd nd enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* vbn filter: 1 kohm and 0.5 pF, a 320 MHz low-pass that keeps the tails' kick-back off
* the diode (no DC current flows in it)
xrvb nd vbn vss rppd w=1e-6 l=3.6e-6 b=0 m=1
xcvb vbn vss cap_cmim w=18.3e-6 l=18.3e-6
* vbn's own pull-down, 2 um: every tail off within about 1 ns of en falling, not after
* the filter's and the tail gates' 1 pF has drained through xrvb and xpd
xpv vbn enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
* one unit sinks 50 uA from the PMOS diode; the PMOS mirror sources 50 uA into vcm
xm1 np nd vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* PMOS 40 um, near weak inversion: the copy saturates down to vdd - vcm = 0.15 V at ss_1v08_m20
xp0 np np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xp1 vcm np vdd vdd sg13_lv_pmos w=40u l=0.5u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
xpu np en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* vcm = Vgs of a replica of PA1's pair device (same L, same current density: 120 um at
* 0.26 mA -> 23 um at 50 uA) plus 50 uA x rh (4.95 kohm, w 1 um): rh covers PA1's
* degeneration drop (0.26 mA x 163 ohm) and leaves PA1's tail its Vds; both drops are
* rppd times a mirrored current, so they track over corners
xrep vcm vcm xs vss sg13_lv_nmos w=23u l=0.3u ng=3 ad=5.52p as=5.52p pd=32.11u ps=32.11u
xrh xs vss vss rppd w=1e-6 l=18.8e-6 b=0 m=1
* vcm held at vss while off, so that every wake-up starts from the same state
xvd vcm enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
* decoupling: 1 pF (1.5 fF/um2) on vcm's source impedance of about 6.5 kohm
xcv vcm vss cap_cmim w=25.8e-6 l=25.8e-6
.ends aitrx_bias
