comp_pulse: comparator plus buffer on pulses of either sign, delay and supply current
* Differential pulses at the comparator input shaped like the chain's output: a double
* exponential, rise time constant 25 ps (10-90 about 60 ps), decay 200 ps, peak apk.
* Sequence: + - + - + - every 5 ns from 2 ns; the comparator starts low (.ic) and must
* hold its state between pulses. Delay: pulse peak to rxd at vdd/2, rise and fall apart.
.param vcm_off=0.25 apk=0.15 tr=25p td=200p tper=5n t0=2n
.param tpk={td*tr/(td-tr)*ln(td/tr)} pnorm={exp(-tpk/td)-exp(-tpk/tr)}
vdd vdd 0 {vdd}
vddc vddc 0 {vdd}
vddb vddb 0 {vdd}
vhalf half 0 {vdd/2}
* bias reference as aitrx_bias makes it (kept here so the bench holds the block alone): 50 uA into a diode-connected unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
vcm cm 0 {vdd-vcm_off}
* the peak time of one pulse, as a node so that .control can read it
vtpk tpkn 0 {tpk}
* one pulse shape: p(x) = (exp(-x/td) - exp(-x/tr))/pnorm for x > 0
.func pp(x) {(x>0) ? (exp(-x/td)-exp(-x/tr))/pnorm : 0}
bvd vd 0 v={apk*(pp(time-t0) - pp(time-t0-tper) + pp(time-t0-2*tper) - pp(time-t0-3*tper) + pp(time-t0-4*tper) - pp(time-t0-5*tper))}
evp inp cm vd 0 0.5
evn inn cm vd 0 -0.5
xc inp inn cp cn nb vddc 0 aitrx_comp
xb cp cn rxd vddb 0 aitrx_buf
cl rxd 0 20f
* start low: outp near its low level, outn high
.ic v(cp)={vdd-0.6} v(cn)={vdd-0.1}
.control
set num_threads=1
save v(vd) v(rxd) v(half) v(cp) v(cn) v(tpkn) i(vddc) i(vddb)
tran 1p 32n
meas tran tpk_abs find v(tpkn) at=1n
meas tran tr1 when v(rxd)=v(half) rise=1
meas tran tf1 when v(rxd)=v(half) fall=1
meas tran tr2 when v(rxd)=v(half) rise=2
meas tran tf2 when v(rxd)=v(half) fall=2
meas tran tr3 when v(rxd)=v(half) rise=3
meas tran tf3 when v(rxd)=v(half) fall=3
meas tran nrise_extra when v(rxd)=v(half) rise=4
meas tran icmp avg i(vddc) from=2n to=32n
meas tran ibuf avg i(vddb) from=2n to=32n
meas tran icmp_idle avg i(vddc) from=1n to=2n
meas tran ibuf_idle_lo avg i(vddb) from=1n to=2n
meas tran ibuf_idle_hi avg i(vddb) from=6n to=7n
let pk = 2n + tpk_abs
let delay_rise_ps = ((tr1 - pk) + (tr2 - pk - 10n) + (tr3 - pk - 20n))/3*1e12
let delay_fall_ps = ((tf1 - pk - 5n) + (tf2 - pk - 15n) + (tf3 - pk - 25n))/3*1e12
let delta_ps = abs(delay_rise_ps - delay_fall_ps)
let cmp_supply_ua = -icmp*1e6
let buf_supply_ua = -ibuf*1e6
let buf_idle_lo_ua = -ibuf_idle_lo*1e6
let buf_idle_hi_ua = -ibuf_idle_hi*1e6
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delta_ps = $&delta_ps"
echo "cmp_supply_ua = $&cmp_supply_ua"
echo "buf_supply_ua = $&buf_supply_ua"
echo "buf_idle_lo_ua = $&buf_idle_lo_ua"
echo "buf_idle_hi_ua = $&buf_idle_hi_ua"
.endc
.end
