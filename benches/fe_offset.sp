fe_offset: input-referred offset of PA1 -> PA2, one mismatch sample a run
* Two operating points: zero input, then +2 mV differential; offset is the
* input that nulls PA2's differential output, -vo(0)/gain. Signed, for sigma.
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}
ib vddb ibias 50u
cib ibias 0 50f
xb ibias vddb vbn vcm vddb 0 aitrx_bias
vip inp vcm dc 0
vin inn vcm dc 0
xpa1 inp inn p1p p1n vbn vdd1 0 aitrx_pa1
xpa2 p1p p1n p2p p2n vbn vdd2 0 aitrx_pa2
* comparator input pair: ESTIMATE 25 fF a side (no effect at DC)
cc1 p2p 0 25f
cc2 p2n 0 25f
.control
set num_threads=1
op
let vo0 = v(p2p) - v(p2n)
let v10 = v(p1p) - v(p1n)
* vectors belong to their plot: carry the first point over in variables
set svo0 = $&vo0
set sv10 = $&v10
alter vip dc = 1e-3
alter vin dc = -1e-3
op
let vo1 = v(p2p) - v(p2n)
let v11 = v(p1p) - v(p1n)
let vo0 = $svo0
let v10 = $sv10
let g = (vo1 - vo0)/2e-3
let g1 = (v11 - v10)/2e-3
let os = -vo0/g*1e3
let os1 = -v10/g1*1e3
echo "offset_mv = $&os"
echo "offset_pa1_mv = $&os1"
echo "dc_gain = $&g"
.endc
.end
