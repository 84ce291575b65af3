* aitrx_inj: self-test pulse injector on PA1's outputs (= PA2 inputs).
* Per side a 5-bit cap_cmim array (unit Cu = 16.9 fF, bit k = 2^k units). Each bit's
* bottom plate idles at vdd and is driven by a current-starved inverter: pull-down
* 2^k x Iu from an NMOS mirror of vbn (Iu about 7 uA), steered rather than switched;
* pull-up (return) 2^k x Iu/64 from a PMOS mirror, always on. On the MIM alone a unit
* ramps in T = Cu * Vramp / Iu = 16.9 fF * 0.85 V / 7 uA = 2.0 ns and returns 64 times
* slower. During the ramp PA1's load carries the flat step code * Iu, an equivalent
* input step of code * Iu / Gm1 (Gm1 = A1 / R_L1): the LSB follows the bias current and
* PA1's Gm, not vdd or the cap corner (those move T). A drawn bottom plate's wiring takes
* its share of the bit's current, so each bit's source is widened for its own plate (wu).
* pol = 1: the outn-side array steps down (positive differential step, rxd high);
* pol = 0: the outp side. Stepping down keeps the top plates below vdd.
* fire gates every bit: codes change only while fire is low.
* test_en = 0 or en = 0: series switches open, top plates clamped to vdd, dump rail and
* return bias off. test_en = 1: the pull-down currents run from the dump rail between fires.
.subckt aitrx_inj outp outn code4 code3 code2 code1 code0 pol fire test_en en vbn vdd vss

* ---- control inverters (minimum-size logic) ----
* test mode only while the receiver is on: ten_b = not (test_en and en), ten its inverse
xite_pa ten_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xite_pb ten_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xite_na ten_b test_en nte vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xite_nb nte en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xiti_p  ten ten_b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xiti_n  ten ten_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xipo_p  pol_b pol vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.29p as=0.29p pd=2.58u ps=2.58u
xipo_n  pol_b pol vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---- bias, gated by ten ----
* vbi: vbn through 10 kohm and 0.6 pF (6 ns), keeping the drains' swings off vbn, which
* feeds every tail; no DC current, so vbi = vbn; no switch here (gated at the dump rail)
xrvbi  vbn vbi vss rppd w=0.5u l=18.5u b=0 m=1
xcvbi  vbi vss cap_cmim w=20u l=20u m=1
* dump rail: the steered pull-down currents (2 x 31 x Iu) in test mode only; 10 um for 30 mV
xdmp   vdump ten_b vdd vdd sg13_lv_pmos w=10u l=0.13u ng=4 ad=1.45p as=1.74p pd=11.2u ps=14.3u
* return bias: one 0.765 um unit of the first sizing into a PMOS diode of 64 return units
* (w 0.5 um l 2 um): its current / 64 a unit, a ratio set by device count
xnret  vbr vbi nre vss sg13_lv_nmos w=0.765u l=0.5u ng=1 ad=0.22p as=0.22p pd=2.1u ps=2.1u
* its enable, in the source: full Vgs at every corner
xnren  nre ten vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.58p as=0.58p pd=4.58u ps=4.58u
xpdio  vbr vbr vdd vdd sg13_lv_pmos w=32u l=2u ng=64 ad=9.28p as=9.28p pd=101u ps=101u
* off in normal mode: vbr to vdd
xpoff  vbr ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

* ---- series switches to PA1's outputs, and top-plate clamps ----
* PMOS: PA1's outputs sit near vdd, where an NMOS has no Vgs; 5 um: Ron about 1.7 kohm,
* and off it leaves 3.8 fF on each PA1 output (R3: at most 5 fF)
xswp  outp ten_b tp vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.73p as=1.45p pd=5.58u ps=10.6u
xswn  outn ten_b tn vdd sg13_lv_pmos w=5u l=0.13u ng=2 ad=0.73p as=1.45p pd=5.58u ps=10.6u
* clamps: top plates at vdd while isolated, so nothing floats
xclp  tp ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u
xcln  tn ten vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.145p as=0.145p pd=1.58u ps=1.58u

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
xbn4 tn hn4 hbn4 vbi vbr vdump vdd vss aitrx_inj_bit n=16 wu=1.055u
xbn3 tn hn3 hbn3 vbi vbr vdump vdd vss aitrx_inj_bit n=8 wu=1.025u
xbn2 tn hn2 hbn2 vbi vbr vdump vdd vss aitrx_inj_bit n=4 wu=1.035u
xbn1 tn hn1 hbn1 vbi vbr vdump vdd vss aitrx_inj_bit n=2 wu=1.2u
xbn0 tn hn0 hbn0 vbi vbr vdump vdd vss aitrx_inj_bit n=1 wu=1.395u
xbp4 tp hp4 hbp4 vbi vbr vdump vdd vss aitrx_inj_bit n=16 wu=1.055u
xbp3 tp hp3 hbp3 vbi vbr vdump vdd vss aitrx_inj_bit n=8 wu=1.025u
xbp2 tp hp2 hbp2 vbi vbr vdump vdd vss aitrx_inj_bit n=4 wu=1.035u
xbp1 tp hp1 hbp1 vbi vbr vdump vdd vss aitrx_inj_bit n=2 wu=1.2u
xbp0 tp hp0 hbp0 vbi vbr vdump vdd vss aitrx_inj_bit n=1 wu=1.395u

.ends aitrx_inj

* One bit of one side: n unit cells in parallel (fingers: a wide bit's mismatch is that
* of its area). Ports: top plate, h (high = ramp down), hb = not h, NMOS and PMOS mirror
* gates, dump rail. The pull-down current is steered to the dump rail while h is low,
* never switched off, so no charge waits on a drain node for the next fire.
.subckt aitrx_inj_bit top h hb vbi vbr vdump vdd vss n=1 wu=0.765u
* pull-down: n units of w wu, l 0.5 um (the bias unit's L). Each bit's wu sizes its current
* for its capacitors and their drawn bottom-plate wiring, so that its step is 2^k LSB; the
* LSB is 3 mV at tt_27 on the real PA1
xns  sn  vbi vss vss sg13_lv_nmos w={n*wu} l=0.5u ng={n} ad={n*wu*0.29u} as={n*wu*0.29u} pd={n*(2*wu+0.57u)} ps={n*(2*wu+0.57u)}
* switch, also xns's cascode while the plate is high; 0.3 um a unit: its overlap kicks the plate
xnw  bot h   sn  vss sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} ad={n*0.087p} as={n*0.087p} pd={n*1.18u} ps={n*1.18u}
* steering: an NMOS from the dump rail holds sn where xnw holds it, so sn does not move as
* the current switches over and kicks neither the plate nor vbi
xnd  vdump hb sn  vss sg13_lv_nmos w={n*0.3u} l=0.13u ng={n} ad={n*0.087p} as={n*0.087p} pd={n*1.18u} ps={n*1.18u}
* return: n x Iu/64, always on and never switched (a switch beside it kicked the plate);
* during a fire the pull-down overpowers it (net 0.98 x n x Iu, a common gain term)
xps  bot vbr vdd vdd sg13_lv_pmos w={n*0.5u} l=2u ng={n} ad={n*0.145p} as={n*0.145p} pd={n*1.58u} ps={n*1.58u}
* unit 3.3 um square: 1.5 fF/um2 * 10.9 + 0.04 fF/um * 13.2 = 16.9 fF = Iu * T / Vramp, with
* 0.85 V of plate swing before xns and xnw leave saturation
xc   top bot cap_cmim w=3.3u l=3.3u m={n}
.ends aitrx_inj_bit

* 3-input AND: NAND3 y, then h = not y and hb = not h, in a chain, so that at the end of a
* fire h opens xnw before hb turns the dump on; minimum logic (h drives at most 16 units)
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
