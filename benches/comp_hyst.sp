comp_hyst: comparator trips at its own input, at the chain's common mode and 50 mV either side
* A differential ramp -150 -> +150 -> -150 mV over 2 us each way, read at the comparator's
* input; the buffer is attached and rxd decides. Common mode vdd - 0.35 V (PA2's output)
* and 50 mV either side (review finding R1: the trips must not follow the common mode).
vdd vdd 0 {vdd}
* bias reference as aitrx_bias makes it: 50 uA into one diode-connected unit
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vcm cm 0 {vdd - 0.35}
vhalf half 0 {vdd/2}
evp inp cm vd 0 0.5
evn inn cm vd 0 -0.5
vd vd 0 pwl(0 -0.15 0.1u -0.15 2.1u 0.15 2.2u 0.15 4.2u -0.15 4.3u -0.15)
xc inp inn cp cn nb vdd 0 aitrx_comp
xb cp cn rxd vdd vdd 0 aitrx_buf
cl rxd 0 20f
* start low: the ramp starts at -150 mV, where the latch has one state only
.ic v(cp)=0.3 v(cn)={vdd-0.1}
.csparam vddc = {vdd}
.control
set num_threads=1
save v(inp) v(inn) v(rxd) v(half)
let k = 0
foreach dcm 0 -0.05 0.05
  let vc = vddc - 0.35 + $dcm
  alter vcm dc = $&vc
  tran 1n 4.3u 0 1n
  let vhi = 10
  let vlo = -10
  let vdif = v(inp) - v(inn)
  meas tran vhi find vdif when v(rxd)=v(half) rise=1
  meas tran vlo find vdif when v(rxd)=v(half) fall=1
  let hi = vhi * 1000
  let lo = vlo * 1000
  let h = hi - lo
  if k = 0
    echo "trip_hi_mv = $&hi"
    echo "trip_lo_mv = $&lo"
    echo "hysteresis_mv = $&h"
    set h0 = $&h
  end
  if k = 1
    echo "hysteresis_cm_low_mv = $&h"
    set h1 = $&h
  end
  if k = 2
    echo "hysteresis_cm_high_mv = $&h"
    set h2 = $&h
  end
  let k = k + 1
end
let hmin = min($h0, min($h1, $h2))
let hmax = max($h0, max($h1, $h2))
let spread = (hmax - hmin) / $h0 * 100
echo "hysteresis_cm_spread_pct = $&spread"
.endc
.end
