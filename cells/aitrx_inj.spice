* aitrx_inj: self-test pulse injector on PA1's outputs (= PA2 inputs).
*
* Per side a 5-bit cap_cmim array (unit Cu = 16.9 fF, bit k = 2^k units).
* Each bit's bottom plate idles at vdd and is driven by a current-starved
* inverter: pull-down 2^k x Iu, an NMOS mirror of vbn (unit w=0.715u l=0.5u,
* Iu about 7 uA at tt_27), steered rather than switched; pull-up (return)
* 2^k x Iu/64 from a PMOS mirror, always on. With current and capacitance
* both scaled by the bit, every code ramps in the same time
*   T = Cu * Vramp / Iu = 16.9 fF * 0.85 V / 7 uA = 2.0 ns  (tt, 1.2 V),
* (3.1 ns wide at half height, code 31, inj_lsb tt_27), and the return is 64 x
* slower in current: 1.7 mV at code 31 against 90 mV (51 x; the second review
* asks >= 40 x and <= 2.3 mV); it runs the plate over the whole supply, about 175 ns.
* While the ramp runs, the current drawn from PA1's load is the flat step
* code * Iu, so the equivalent input step is code * Iu / Gm1 (Gm1 = A1 / R_L1):
* the LSB follows the bias current and PA1's Gm, not vdd or the cap corner
* (those move T only).
* Sized on the real receiver (inj_lsb, tt_27): lsb_mv = 2.995, A1 = 1.66. A unit
* width of 0.66u had given 3.00 mV on an early PA1 stand-in (800 ohm, A1 = 1.7) and
* 2.77 mV on the real PA1; xns and xnret keep equal unit widths.
* Full scale compresses: the top plate falls by code * Iu * (R_L1 + Ron of the
* series switch, about 1.7 kohm) and eats the plate's headroom; code 31 gives
* 90 mV at tt_27 but only 53..66 mV at 1.08 V (inj_lsb at the slow corners), where
* the reset still beats any trip inside the hysteresis window, narrowly.
*
* pol = 1: the outn-side array steps DOWN (its output falls: a positive
* differential step, rxd high); pol = 0: the outp side steps down. The other
* side stays still. Stepping down keeps the top plates below vdd and the
* switches' Vsg high (a step up took the top plate 0.14 V above vdd, onto the
* switches' n-well junctions; inj_lsb, run 1).
* fire gates every bit: codes may change only while fire is low.
* test_en = 0: series switches open (3.8 fF left on each PA1 output, limit
* 5 fF), top plates clamped to vdd, dump rail and return bias off: < 0.01 uA.
* test_en = 1: the pull-down currents are steered from the dump rail between
* fires, so the injector draws 2 x 31 x Iu (0.45 mA at tt_27) in test mode.
*
* Ports: outp outn code4 code3 code2 code1 code0 pol fire test_en vbn vdd vss
.subckt aitrx_inj outp outn code4 code3 code2 code1 code0 pol fire test_en vbn vdd vss

* ---- control inverters (minimum-size logic) ----
xite_p  ten_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xite_n  ten_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xipo_p  pol_b pol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xipo_n  pol_b pol vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---- bias, gated by test_en ----
* vbi: a local, filtered copy of vbn: rppd 10 kohm and 0.6 pF (tau 6 ns)
* keep the drains' swings off vbn, which feeds every tail of the receiver. No
* DC current flows, so vbi = vbn. (An NMOS pass switch, gate at test_en, had
* 0.55 V of Vgs at ss_1v08_m20 and left vbi 27 mV low after 190 ns: half the
* step; inj_lsb, ss_1v08_m20.) Normal mode is gated at the dump rail instead.
xrvbi  vbn vbi vss rppd w=0.5u l=18.5u b=0 m=1
* 20u x 20u cap_cmim: 600 fF + 3.2 fF perimeter
xcvbi  vbi vss cap_cmim w=20u l=20u m=1
* Dump rail: the steered pull-down currents (2 x 31 x Iu, about 0.4 mA) come
* from vdd through this switch in test mode only; w=10u: about 30 mV drop.
xdmp   vdump ten_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.45p as=1.74p pd=11.2u ps=14.3u
* Return bias: one Iu unit (as xns's unit) into a PMOS diode of 64 return
* units (w=0.5u l=2u each): each return unit carries Iu/64, about 0.11 uA.
* The ratio is set by device count, not by a length ratio. 50 units gave a
* return of 2.2 mV against a compressed 83.6 mV step (38 x; debug run).
xnret  vbr vbi nre vss sg13_lv_nmos w=0.715u l=0.5u ng=1 ad=0.21p as=0.21p pd=2.0u ps=2.0u
* its enable, in the source (full Vgs at every corner; < 10 mV drop)
xnren  nre test_en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpdio  vbr vbr vdd vdd sg13_lv_pmos w=32u l=2u ng=64 ad=9.28p as=9.28p pd=101u ps=101u
* Off in normal mode: vbr to vdd.
xpoff  vbr test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---- series switches to PA1's outputs, and top-plate clamps ----
* PMOS: PA1's output common mode (vdd-0.35..vdd-0.15 V) leaves an NMOS
* switch no Vgs. w=5u: Ron about 1.7 kohm at Vsg 0.86 V, so 0.2 mA full
* scale drops 0.35 V (the compression above); off, its junction and overlap
* leave 3.8 fF on outp/outn (cap_off_ff, limit 5 fF; w=4u left 3.25 fF).
xswp  outp ten_b tp vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.73p as=1.45p pd=5.58u ps=10.6u
xswn  outn ten_b tn vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.73p as=1.45p pd=5.58u ps=10.6u
* Clamps: top plates at vdd while isolated, so nothing floats.
xclp  tp test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xcln  tn test_en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---- gating: h = code_k & side_pol & fire (high: ramp down) ----
* side n (outn) fires with pol = 1, side p (outp) with pol = 0
xgn4 code4 pol fire hn4 hbn4 vdd vss aitrx_inj_and3
xgn3 code3 pol fire hn3 hbn3 vdd vss aitrx_inj_and3
xgn2 code2 pol fire hn2 hbn2 vdd vss aitrx_inj_and3
xgn1 code1 pol fire hn1 hbn1 vdd vss aitrx_inj_and3
xgn0 code0 pol fire hn0 hbn0 vdd vss aitrx_inj_and3
xgp4 code4 pol_b fire hp4 hbp4 vdd vss aitrx_inj_and3
xgp3 code3 pol_b fire hp3 hbp3 vdd vss aitrx_inj_and3
xgp2 code2 pol_b fire hp2 hbp2 vdd vss aitrx_inj_and3
xgp1 code1 pol_b fire hp1 hbp1 vdd vss aitrx_inj_and3
xgp0 code0 pol_b fire hp0 hbp0 vdd vss aitrx_inj_and3

* ---- arrays: bit k = 2^k unit cells ----
xbn4 tn hn4 hbn4 vbi vbr vdump vdd vss aitrx_inj_bit n=16
xbn3 tn hn3 hbn3 vbi vbr vdump vdd vss aitrx_inj_bit n=8
xbn2 tn hn2 hbn2 vbi vbr vdump vdd vss aitrx_inj_bit n=4
xbn1 tn hn1 hbn1 vbi vbr vdump vdd vss aitrx_inj_bit n=2
xbn0 tn hn0 hbn0 vbi vbr vdump vdd vss aitrx_inj_bit n=1
xbp4 tp hp4 hbp4 vbi vbr vdump vdd vss aitrx_inj_bit n=16
xbp3 tp hp3 hbp3 vbi vbr vdump vdd vss aitrx_inj_bit n=8
xbp2 tp hp2 hbp2 vbi vbr vdump vdd vss aitrx_inj_bit n=4
xbp1 tp hp1 hbp1 vbi vbr vdump vdd vss aitrx_inj_bit n=2
xbp0 tp hp0 hbp0 vbi vbr vdump vdd vss aitrx_inj_bit n=1

* wire estimate: top-plate bus along a 31-unit array (about 100 um of M4)
ctpw tp vss 10f
ctnw tn vss 10f
* wire estimate: switch to PA1 output (switch placed at PA1's output)
copw outp vss 1f
conw outn vss 1f
.ends aitrx_inj

* One bit of one side: n unit cells in parallel (fingers, so that the mismatch
* of a wide bit is that of its area). Ports: top plate, h (high = ramp down),
* hb = not h, NMOS and PMOS mirror gates, dump rail.
* The pull-down current is steered, not switched off: while h is low it is
* drawn from vdd through xpd, so sn sits at vdd like the idle bottom plate. A
* source switched off instead charges its drain node and dumps that charge on
* the bottom plate at the next fire (a spike of 1.4 x the step; inj_lsb, run 1).
.subckt aitrx_inj_bit top h hb vbi vbr vdump vdd vss n=1
* Pull-down current source: n x Iu, unit w=0.715u l=0.5u (same L as the bias
* unit). Narrow-width effect: w=0.5u carries 5.25 uA, not 50/8 = 6.25 uA, and
* w=0.6u 6.3 uA (mirror check, tt_27). 0.66u made 3.00 mV a code on a PA1
* stand-in and 2.77 mV on the real PA1 (inj_lsb tt_27); 0.715u re-sizes it to
* the real PA1. The narrow unit's ratio to the 4u bias
* unit moves with the corner (test current 349 uA at ss_1v08_m20 against 445
* at tt_27). Alone, sigma(VT) 6.8 mV, about 7% of one unit; the 16-unit bit 2%.
xns  sn  vbi vss vss sg13_lv_nmos w={n*0.715u} l=0.5u ng={n} ad={n*0.21p} as={n*0.21p} pd={n*2.0u} ps={n*2.0u}
* NMOS switch, also a cascode for xns while the plate is high. Small (0.3u a
* unit): its overlap kicks the plate as h switches.
xnw  bot h   sn  vss sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} ad={n*0.087p} as={n*0.087p} pd={n*1.18u} ps={n*1.18u}
* Steering: hb high feeds xns from the dump rail through an NMOS, which holds sn at
* about vdd - VT - Vov, where xnw holds it while the plate is high: sn does
* not move as the current switches over, so it kicks neither the plate nor vbi
* (a PMOS from vdd held sn at vdd; its 0.65 V drop at each fire pulled vbi
* 13 mV down through xns's overlap and cut the step 12%; inj_lsb, run 3).
xnd  vdump hb sn  vss sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} ad={n*0.087p} as={n*0.087p} pd={n*1.18u} ps={n*1.18u}
* Return source: n x Iu/64 (unit as the return diode unit, w=0.5u l=2u),
* always on, never switched: during a fire the pull-down overpowers it (net
* 0.98 x n x Iu, a common gain term), after it the plate climbs back to vdd.
* A switch beside it kicked the plate as the return began (switch on the plate
* side: the node between charged to vdd, a 0.5 mV kick on a 1.5 mV return at
* code 31, run 3); moved to the vdd side, the source's 8 fF a unit of gate
* area hung on the plate and took 16% of the step (run 4).
xps  bot vbr vdd vdd sg13_lv_pmos w={n*0.5u} l=2u ng={n} ad={n*0.145p} as={n*0.145p} pd={n*1.58u} ps={n*1.58u}
* Unit capacitor 3.3u x 3.3u: 1.5 fF/um2 * 10.9 + 0.04 fF/um * 13.2 = 16.9 fF,
* Cu = Iu * T / Vramp = 7 uA * 2.0 ns / 0.85 V. The plate has 0.85 V before
* xns and xnw leave saturation; 14 fF gave a flat top of only 1.2 ns (run 3).
xc   top bot cap_cmim w=3.3u l=3.3u m={n}
.ends aitrx_inj_bit

* 3-input AND: NAND3 y, then h = not y and hb = not h, in a chain, so that
* at the end of a fire h opens xnw before hb turns the dump on. With hb taken
* from the NAND itself, hb rose first and the dump pushed sn's charge through
* the still-open xnw onto the plate: a 16 mV, 0.1 ns spike of the trial's sign
* at every fire's end, which flipped the 3 mV hold-margin comparator back
* after each reset (selftest_cosim_hold3, tt_27, first run).
* Minimum logic; h drives at most 16 units of one 0.3u gate, hb likewise.
.subckt aitrx_inj_and3 a b c h hb vdd vss
xpa y a vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpb y b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xpc y c vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xna y a n1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xnb n1 b n2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xnc n2 c vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.435p as=0.435p pd=3.58u ps=3.58u
xip h y vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xin h y vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xjp hb h vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xjn hb h vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
.ends aitrx_inj_and3
