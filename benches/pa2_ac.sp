pa2_ac: PA2 alone, loaded by the comparator's input; gain at 10 MHz and -3 dB point
* Bias and common mode are the deck's own, so that the row holds PA2 alone. The
* comparator is the load, held in one state (its zero-input operating point is
* its metastable one, where its input capacitance means nothing).
vdd vdd 0 {vdd}
* vbn: 50 uA into one diode-connected tail unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input common mode: PA1's output, vdd - 0.24 V (0.22 to 0.26 over corners, preamp_ac)
vcm vcm vdd -0.24
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac 0.5 180
xpa2 inp inn p2p p2n nb vdd 0 aitrx_pa2
xc p2p p2n cp cn nb vdd 0 aitrx_comp
* PA2 to comparator wire estimate (the macro's extraction: about 6 fF a side)
cw2p p2p 0 9f
cw2n p2n 0 9f
.nodeset v(cp)=0.5 v(cn)={vdd}
.control
set num_threads=1
op
let cm_out = (v(p2p)+v(p2n))/2
let drop = v(vdd) - cm_out
let held = abs(v(cn) - v(cp))
echo "out_drop_v = $&drop"
echo "comp_held_v = $&held"
ac dec 40 1e7 3e10
let h = mag((v(p2p)-v(p2n))/(v(inp)-v(inn)))
meas ac a find h at=1e7
let hn = h/a
meas ac bw when hn=0.70711 fall=1
let gain_db = 20*log10(a)
let bw_ghz = bw/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
