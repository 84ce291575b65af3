pa1_ac: PA1 alone, loaded by PA2's input; gain at 10 MHz and -3 dB point
* Bias and common mode are the deck's own, made as aitrx_bias makes them, so
* that the row holds PA1 alone. PA2 is the load and is judged in pa2_ac.
vdd vdd 0 {vdd}
* vbn: 50 uA into one diode-connected tail unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* input common mode: 50 uA into a replica of PA1's input device over 4.95 kohm of
* rppd (aitrx_bias's vcm), so PA1's tail keeps its headroom at every corner
icm vdd cm 50u
xrep cm cm xs 0 sg13_lv_nmos w=23u l=0.3u ng=3 ad=5.52p as=5.52p pd=32.11u ps=32.11u
xrh xs 0 0 rppd w=1e-6 l=18.8e-6 b=0 m=1
vcm vcm cm 0
vip inp vcm dc 0 ac 0.5
vin inn vcm dc 0 ac 0.5 180
xpa1 inp inn p1p p1n nb vdd 0 aitrx_pa1
* load: PA2's input, biased as in the chain
xpa2 p1p p1n p2p p2n nb vdd 0 aitrx_pa2
* PA1 to PA2 wire estimate (the macro's extraction: about 10 fF a side)
cw1p p1p 0 11f
cw1n p1n 0 11f
.control
set num_threads=1
op
let cm_out = (v(p1p)+v(p1n))/2
let drop = v(vdd) - cm_out
echo "out_drop_v = $&drop"
ac dec 40 1e7 3e10
let h = mag((v(p1p)-v(p1n))/(v(inp)-v(inn)))
meas ac a find h at=1e7
let hn = h/a
meas ac bw when hn=0.70711 fall=1
let gain_db = 20*log10(a)
let bw_ghz = bw/1e9
echo "gain_db = $&gain_db"
echo "bw_ghz = $&bw_ghz"
.endc
.end
