* inj_lsb: injector LSB, linearity, return ramp and off-state load on a PA1 stand-in
*
* PA1 STAND-IN (to be replaced by aitrx_pa1): rppd load of 800 ohm to vdd per
* side, 80 fF a side, and an ideal 250 uA pull-down a side for the pair
* (output common mode vdd - 0.2 V); A1 = 1.7, Gm1 = A1 / R_L1 = 2.125 mS.
* Every step is referred to the receiver input as v(outp, outn) / A1.
*
* Sequence (inj_fire high 80 ns, as the controller's FIRE_CLKS = 4 at 50 MHz):
*   20 ns test_en; 200 ns code 1 pol 1; 500 ns code 16 pol 1;
*   800 ns code 31 pol 1 (then its return ramp); 1100 ns code 31 pol 0.
* Codes change only while inj_fire is low.
* Prints: lsb_mv (code 16 step / 16: the codes a trip search uses lie below
* 16), step_c1_mv, step_c16_mv, step_c31_mv, step_c31n_mv (pol 0, magnitude),
* lin_c1_lsb and lin_c31_lsb (step / lsb - code: code 31 compresses, since
* its top plates swing most), ret_step_mv (code 31 return, magnitude),
* ret_ratio (step / return step), t_ramp_ns and t_ret_ns (widths at half
* height), cap_off_ff (on outp with test_en low), idle_ua and test_ua.

.param a1 = 1.7
.param rl1 = 800

vdd  vdd  0 {vdd}
vddi vddi 0 {vdd}

* bias unit (until aitrx_bias exists)
ib   vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* PA1 stand-in: rppd w=2u l=5.88u: 260 * 5.88 / 2 + 2 * 17.5 ohm heads = 800 ohm
xrlp vdd outp 0 rppd w=2u l=5.88u b=0 m=1
xrln vdd outn 0 rppd w=2u l=5.88u b=0 m=1
clp  outp 0 80f
cln  outn 0 80f
itp  outp 0 250u
itn  outn 0 250u

* digital controls (the controller's outputs; 100 ps edges)
vten ten 0 pwl(0 0 20n 0 20.1n {vdd})
vfir fire 0 pwl(0 0 200n 0 200.1n {vdd} 280n {vdd} 280.1n 0
+ 500n 0 500.1n {vdd} 580n {vdd} 580.1n 0
+ 800n 0 800.1n {vdd} 880n {vdd} 880.1n 0
+ 1100n 0 1100.1n {vdd} 1180n {vdd} 1180.1n 0)
vc0  c0 0 pwl(0 0 150n 0 150.1n {vdd} 350n {vdd} 350.1n 0 750n 0 750.1n {vdd})
vc1  c1 0 pwl(0 0 750n 0 750.1n {vdd})
vc2  c2 0 pwl(0 0 750n 0 750.1n {vdd})
vc3  c3 0 pwl(0 0 750n 0 750.1n {vdd})
vc4  c4 0 pwl(0 0 450n 0 450.1n {vdd})
vpol pol 0 pwl(0 0 150n 0 150.1n {vdd} 1050n {vdd} 1050.1n 0)

xinj outp outn c4 c3 c2 c1 c0 pol fire ten nb vddi 0 aitrx_inj

* off-state load: a second injector, test_en low, outp ramped 0.1 V in 10 ns
vprb op2 0 pwl(0 {vdd-0.25} 100n {vdd-0.25} 110n {vdd-0.15})
vo2n on2 0 {vdd-0.2}
xinj2 op2 on2 0 0 0 0 0 0 0 0 nb vdd 0 aitrx_inj

.control
set num_threads=1
save v(outp) v(outn) i(vddi) i(vprb)
tran 0.2n 1300n
let vd = (v(outp) - v(outn)) / 1.7 * 1000
* baselines just before each fire
meas tran b1  find vd at=195n
meas tran b16 find vd at=495n
meas tran b31 find vd at=795n
meas tran b31n find vd at=1095n
meas tran p1  max vd from=200n to=240n
meas tran p16 max vd from=500n to=540n
meas tran p31 max vd from=800n to=840n
meas tran p31n min vd from=1100n to=1140n
meas tran r31 min vd from=882n to=1090n
let step_c1_mv = p1 - b1
let step_c16_mv = p16 - b16
let step_c31_mv = p31 - b31
let step_c31n_mv = b31n - p31n
let lsb_mv = step_c16_mv / 16
let lin_c1_lsb = step_c1_mv / lsb_mv - 1
let lin_c31_lsb = step_c31_mv / lsb_mv - 31
let ret_step_mv = b31 - r31
let ret_ratio = step_c31_mv / ret_step_mv
* widths at half height
let h31 = b31 + step_c31_mv / 2
meas tran tr1 when vd=h31 rise=1 from=800n
meas tran tr2 when vd=h31 fall=1 from=800n
let t_ramp_ns = (tr2 - tr1) * 1e9
let hr = b31 - ret_step_mv / 2
meas tran tq1 when vd=hr fall=1 from=879n
meas tran tq2 when vd=hr rise=1 from=881n
let t_ret_ns = (tq2 - tq1) * 1e9
* off-state capacitance on outp: C = i / (dV/dt), dV/dt = 1e7 V/s
meas tran iprb avg i(vprb) from=102n to=108n
let cap_off_ff = abs(iprb) / 1e7 * 1e15
meas tran iidle avg i(vddi) from=5n to=15n
meas tran itest avg i(vddi) from=100n to=190n
let idle_ua = abs(iidle) * 1e6
let test_ua = abs(itest) * 1e6
echo "lsb_mv = $&lsb_mv"
echo "step_c1_mv = $&step_c1_mv"
echo "step_c16_mv = $&step_c16_mv"
echo "step_c31_mv = $&step_c31_mv"
echo "step_c31n_mv = $&step_c31n_mv"
echo "lin_c1_lsb = $&lin_c1_lsb"
echo "lin_c31_lsb = $&lin_c31_lsb"
echo "ret_step_mv = $&ret_step_mv"
echo "ret_ratio = $&ret_ratio"
echo "t_ramp_ns = $&t_ramp_ns"
echo "t_ret_ns = $&t_ret_ns"
echo "cap_off_ff = $&cap_off_ff"
echo "idle_ua = $&idle_ua"
echo "test_ua = $&test_ua"
.endc
.end
