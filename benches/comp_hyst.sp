comp_hyst: comparator trip points and hysteresis on a slow differential ramp
* Ramp -150 -> +150 -> -150 mV differential over 2 us each way, common mode vdd-0.25 V,
* read at the comparator's input nodes; the buffer is attached and its output decides.
.param vcm_off=0.25
vdd vdd 0 {vdd}
* bias reference as aitrx_bias makes it (kept here so the bench holds the block alone): 50 uA into a diode-connected unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* differential ramp about the common mode
vcm cm 0 {vdd-vcm_off}
vhalf half 0 {vdd/2}
evp inp cm vd 0 0.5
evn inn cm vd 0 -0.5
vd vd 0 pwl(0 -0.15 0.1u -0.15 2.1u 0.15 2.2u 0.15 4.2u -0.15 4.3u -0.15)
xc inp inn cp cn nb vdd 0 aitrx_comp
xb cp cn rxd vdd 0 aitrx_buf
cl rxd 0 20f
.control
set num_threads=1
save v(inp) v(inn) v(rxd) v(cp) v(cn) v(half) i(vdd) v(xc.s1) v(xc.s2)
tran 1n 4.3u 0 1n
let vdif = v(inp) - v(inn)
meas tran vhi find vdif when v(rxd)=v(half) rise=1
meas tran vlo find vdif when v(rxd)=v(half) fall=1
meas tran cph find v(cp) at=2.15u
meas tran cnh find v(cn) at=2.15u
meas tran idd_hi find i(vdd) at=2.15u
let trip_hi_mv = vhi*1000
let trip_lo_mv = vlo*1000
let hysteresis_mv = (vhi - vlo)*1000
let offset_mv = (vhi + vlo)*500
let cmp_out_hi_v = cph
let cmp_out_lo_v = cnh
let idd_ua = -idd_hi*1e6
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
echo "cmp_out_hi_v = $&cmp_out_hi_v"
echo "cmp_out_lo_v = $&cmp_out_lo_v"
echo "idd_static_ua = $&idd_ua"
.endc
.end
