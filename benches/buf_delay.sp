buf_delay: the output buffer alone, driven as the comparator drives it

* comparator output at tt_27, replaced per corner below
.param trise = 129p
.param tfall = 128p
.param rsrc = 694
.param csrc = 50f
.param tedge = 1n
.param vlo = {vdd - 0.87}
.param vhi = {vdd - 0.2}

.csparam vddc = {vdd}
.csparam tedgec = {tedge}

* buffer supply, measured alone
vdd vdd 0 {vdd}

* comparator outputs, switching together every 1 ns (ramp = 10-90% time / 0.8)
vp sp 0 pulse({vlo} {vhi} {tedge} {trise/0.8} {tfall/0.8} {tedge - trise/0.8} {2*tedge})
vn sn 0 pulse({vhi} {vlo} {tedge} {tfall/0.8} {trise/0.8} {tedge - tfall/0.8} {2*tedge})

* comparator's output resistance and capacitance
rp sp inp {rsrc}
rn sn inn {rsrc}
cp inp 0 {csrc}
cn inn 0 {csrc}

* wire to the buffer
cwp inp 0 4f
cwn inn 0 4f

xb inp inn out vdd vdd 0 aitrx_buf
cl out 0 20f

.control
set num_threads=1

* Comparator per corner. Edges are the 10-90% times of outp rising and falling, the median
* over the judged bits of an rx run with the core extracted. The resistance is the mean
* of the two held states at zero input, from an AC run of the drawn comparator alone, where
* the capacitance is about 50 fF at every corner.
if vddc > 1.3
  alterparam trise = 101p
  alterparam tfall = 117p
  alterparam rsrc = 560
else
  if vddc < 1.1
    if $temp < 27
      alterparam trise = 126p
      alterparam tfall = 117p
      alterparam rsrc = 837
    else
      alterparam trise = 270p
      alterparam tfall = 183p
      alterparam rsrc = 937
    end
  else
    if $temp <> 27
      echo "buf_delay: no comparator edge for vdd = $&vddc at $temp C"
      quit 1
    end
  end
end
reset

save v(inp) v(inn) v(out) i(vdd)
tran 1p 7n 0 2p
let vdif = v(inp) - v(inn)
let half = vddc / 2

* each edge, from the input crossing to out at vdd/2
let drise = 0
let dfall = 0
let k = 1
while k <= 3
  let tin = -1
  let tout = -1
  meas tran tin when vdif=0 rise=$&k
  meas tran tout when v(out)=$&half rise=$&k
  if tin < 0 | tout < tin
    echo "buf_delay: rising edge $&k not measured"
    quit 1
  end
  let drise = max(drise, tout - tin)
  let tin = -1
  let tout = -1
  meas tran tin when vdif=0 fall=$&k
  meas tran tout when v(out)=$&half fall=$&k
  if tin < 0 | tout < tin
    echo "buf_delay: falling edge $&k not measured"
    quit 1
  end
  let dfall = max(dfall, tout - tin)
  let k = k + 1
end
let delay_rise_ps = drise * 1e12
let delay_fall_ps = dfall * 1e12
let delay_ps = max(drise, dfall) * 1e12
let delta_ps = abs(drise - dfall) * 1e12

* static current over the last 200 ps of each state
let ta = 5.8 * tedgec
let tb = 6 * tedgec
meas tran ihigh avg i(vdd) from=$&ta to=$&tb
let ta = 6.8 * tedgec
let tb = 7 * tedgec
meas tran ilow avg i(vdd) from=$&ta to=$&tb
let supply_high_ua = -ihigh * 1e6
let supply_low_ua = -ilow * 1e6
let supply_ua = max(supply_high_ua, supply_low_ua)

echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_ps = $&delay_ps"
echo "delta_ps = $&delta_ps"
echo "supply_high_ua = $&supply_high_ua"
echo "supply_low_ua = $&supply_low_ua"
echo "supply_ua = $&supply_ua"
.endc
.end
