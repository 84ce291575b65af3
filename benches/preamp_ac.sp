preamp_ac: PA1 -> PA2 with their real loads, biased by aitrx_bias
* Gains at 10 MHz, each stage's -3 dB frequency, output common modes and each
* stage's supply current. Stage loads:
*   PA1 output: PA2's input pair, a wire estimate (11 fF a side; the macro extracts 10), and the
*   injector with test_en low (its open series switches, R3).
*   PA2 output: a wire estimate (9 fF a side; the macro extracts 6) and the comparator's input
*   pair, 25 fF a side: an ESTIMATE, since the
*   comparator's operating point at zero input is its metastable point, which an
*   AC analysis cannot use; the rx bench carries the real comparator.
* The gains are the DC (ratio-set) ones; the boost caps across PA1's and PA2's
* degeneration lift the response above about 1 GHz, so the -3 dB points are those
* of the boosted response.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 50u
cib ibias 0 50f
xb ibias vddb vbn vcm vddb 0 aitrx_bias
* differential input around vcm (the terminated coil's centre tap)
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac 0.5 180
xpa1 inp inn p1p p1n vbn vdd1 0 aitrx_pa1
* the injector, test mode off
xinj p1p p1n 0 0 0 0 0 0 0 0 vdd1 vbn vdd1 0 aitrx_inj
xpa2 p1p p1n p2p p2n vbn vdd2 0 aitrx_pa2
* wire estimates of the wiring between blocks
cw1p p1p 0 11f
cw1n p1n 0 11f
cw2p p2p 0 9f
cw2n p2n 0 9f
* comparator input pair: ESTIMATE, 25 fF a side (see above)
cc1 p2p 0 25f
cc2 p2n 0 25f
.control
set num_threads=1
op
let i1 = -i(vdd1)*1e3
let i2 = -i(vdd2)*1e3
let ibv = -i(vddb)*1e3
let cm1 = (v(p1p)+v(p1n))/2
let cm2 = (v(p2p)+v(p2n))/2
let drop1 = v(vdd1) - cm1
let drop2 = v(vdd2) - cm2
let vcmv = v(vcm)
let vbnv = v(vbn)
let vt1 = v(xpa1.tl)
let vt2 = v(xpa2.tl)
let hr_vcm = v(vddb) - v(vcm)
echo "i_pa1_ma = $&i1"
echo "i_pa2_ma = $&i2"
echo "i_bias_ma = $&ibv"
echo "cm1_v = $&cm1"
echo "cm2_v = $&cm2"
echo "cm1_drop_v = $&drop1"
echo "cm2_drop_v = $&drop2"
echo "vcm_v = $&vcmv"
echo "vbn_v = $&vbnv"
echo "vtail1_v = $&vt1"
echo "vtail2_v = $&vt2"
echo "vcm_headroom_v = $&hr_vcm"
let vds1 = v(xpa1.d1) - v(xpa1.s1)
let vds2 = v(p2n) - v(xpa2.s1)
let vdc1 = v(p1n) - v(xpa1.d1)
echo "vds_pair1_v = $&vds1"
echo "vds_pair2_v = $&vds2"
echo "vds_casc1_v = $&vdc1"
ac dec 40 1e7 3e10
let vi = v(inp) - v(inn)
let v1 = v(p1p) - v(p1n)
let v2 = v(p2p) - v(p2n)
let h1 = mag(v1/vi)
let h2 = mag(v2/v1)
let h12 = mag(v2/vi)
meas ac a1 find h1 at=1e7
meas ac a2 find h2 at=1e7
meas ac a12 find h12 at=1e7
let h1n = h1/a1
let h2n = h2/a2
let h12n = h12/a12
meas ac bw1 when h1n=0.70711 fall=1
meas ac bw2 when h2n=0.70711 fall=1
meas ac bw12 when h12n=0.70711 fall=1
let a1_db = 20*log10(a1)
let a2_db = 20*log10(a2)
let bw1_ghz = bw1/1e9
let bw2_ghz = bw2/1e9
let bw12_ghz = bw12/1e9
echo "a1_db = $&a1_db"
echo "a2_db = $&a2_db"
echo "bw1_ghz = $&bw1_ghz"
echo "bw2_ghz = $&bw2_ghz"
echo "bw12_ghz = $&bw12_ghz"
.endc
.end
