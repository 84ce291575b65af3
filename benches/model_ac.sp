* model_ac: the receiver's front end, small and large signal, for the model's fit
* Run by python/aitrx/model.py (the model bench), which puts a title and the cells
* before this text and the corner's header after it, and replaces $ROOT.
* The whole receiver, test mode off, with a source across its input as the coil
* would be; a .nodeset latches the comparator (either state), as a pulse finds it,
* so that its input pair loads PA2 as in the rx bench. Where the operating point
* still lands at balance (ff_1v32_m20), the bench prints a note.
* model_ac.txt: f, re/im of PA1's gain v(p1)/v(in), of PA2's v(p2)/v(p1), and of
* the input admittance. model_dc.txt: v(in), v(p1), v(p2) over +-300 mV.
.include $ROOT/cells/aitrx_rx.spice
vdd vdd 0 {vdd}
ib vdd ibias 50u
cib ibias 0 50f
vlo lo 0 0
vs inp inn dc 0 ac 1
xdut inp inn rxd ibias vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crxd rxd 0 20f
.nodeset v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}
.control
set num_threads=1
op
let vcmv = v(xdut.vcm)
let cm2 = (v(xdut.p2p) + v(xdut.p2n)) / 2
let vcmp = v(xdut.cp) - v(xdut.cn)
let cmpcm = (v(xdut.cp) + v(xdut.cn)) / 2
echo "vcm_v = $&vcmv"
echo "cm2_v = $&cm2"
echo "cmp_state_v = $&vcmp"
echo "cmp_cm_v = $&cmpcm"
ac dec 20 1e7 2e10
let v1 = v(xdut.p1p) - v(xdut.p1n)
let v2 = v(xdut.p2p) - v(xdut.p2n)
let h1 = v1 / (v(inp) - v(inn))
let h2 = v2 / v1
let y = -i(vs) / (v(inp) - v(inn))
let h1r = real(h1)
let h1i = imag(h1)
let h2r = real(h2)
let h2i = imag(h2)
let yr = real(y)
let yi = imag(y)
set wr_singlescale
set wr_vecnames
wrdata model_ac.txt h1r h1i h2r h2i yr yi
dc vs -0.3 0.3 0.005
let vi = v(inp) - v(inn)
let v1 = v(xdut.p1p) - v(xdut.p1n)
let v2 = v(xdut.p2p) - v(xdut.p2n)
wrdata model_dc.txt vi v1 v2
.endc
