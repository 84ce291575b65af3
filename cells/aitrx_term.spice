* aitrx_term: coil termination. rppd across the coil, centre tap to vcm.
* Sets the receiver input common mode and damps the Rx coil (Q at most 0.5).
.subckt aitrx_term coilp coiln vcm vss
* Two halves of 70 ohm each give 140 ohm differential: with Lrx 5.6 nH at 1 GHz
* (35 ohm), Q = 35/140 = 0.25. rppd is 260 ohm/sq plus about 66 ohm*um of
* contact (both ends, fe_char bench), so R = (260*l + 66)/w in um: w 4 um keeps
* the contact share at a quarter and the current density low, l 0.82 um gives 70 ohm.
xrp coilp vcm vss rppd w=4e-6 l=0.82e-6 b=0 m=1
xrn coiln vcm vss rppd w=4e-6 l=0.82e-6 b=0 m=1
.ends aitrx_term
