comp_trip: the comparator alone, trip points and hysteresis at its own input
* Slow differential ramp -150 -> +150 -> -150 mV over 2 us each way, common mode
* vdd - 0.35 V (PA2's output); a trip is where outp - outn crosses zero.
vdd vdd 0 {vdd}
* vbn: 50 uA into one diode-connected tail unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vcm cm vdd -0.35
evp inp cm vd 0 0.5
evn inn cm vd 0 -0.5
vd vd 0 pwl(0 -0.15 0.1u -0.15 2.1u 0.15 2.2u 0.15 4.2u -0.15 4.3u -0.15)
xc inp inn cp cn nb vdd 0 aitrx_comp
* start in the state the negative input asks for
.ic v(cp)=0.4 v(cn)={vdd}
.control
set num_threads=1
save v(inp) v(inn) v(cp) v(cn)
tran 1n 4.3u 0 1n
let vdif = v(inp) - v(inn)
let vout = v(cp) - v(cn)
meas tran vhi find vdif when vout=0 rise=1
meas tran vlo find vdif when vout=0 fall=1
let trip_hi_mv = vhi*1000
let trip_lo_mv = vlo*1000
let hysteresis_mv = (vhi - vlo)*1000
let offset_mv = (vhi + vlo)*500
echo "trip_hi_mv = $&trip_hi_mv"
echo "trip_lo_mv = $&trip_lo_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
