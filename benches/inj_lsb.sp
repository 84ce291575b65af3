* inj_lsb: the injector's LSB on the real receiver at tt_27, its linearity, return
* ramp and off-state load (review finding R3: the LSB is sized by this bench)
*
* The injector steps PA1's outputs (the PA2 inputs) inside aitrx_rx; every step is
* referred to the receiver input as v(p1p, p1n) / A1, with PA1's DC gain A1 taken in
* the same run from a 10 mV step at the coil.
*
* Sequence (inj_fire high 80 ns, as the controller's FIRE_CLKS = 4 at 50 MHz):
*   20 ns test_en; 200 ns code 1 pol 1; 500 ns code 16 pol 1;
*   800 ns code 31 pol 1 (then its return ramp); 1100 ns code 31 pol 0.
* Codes change only while inj_fire is low.
* Prints: a1, lsb_mv (code 16 step / 16: the codes a trip search uses lie below
* 16), step_c1_mv, step_c16_mv, step_c31_mv, step_c31n_mv (pol 0, magnitude),
* lin_c1_lsb and lin_c31_lsb (step / lsb - code: code 31 compresses, since
* its top plates swing most), ret_step_mv (code 31 return, magnitude),
* ret_ratio (step / return step), t_ramp_ns and t_ret_ns (widths at half
* height), cap_off_ff (a second injector's load on one PA1 output with test_en low),
* test_ua (the whole receiver in test mode, idle).

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice

vdd  vdd  0 {vdd}
ib   vdd ibias 50u
cib  ibias 0 50f

* the receiver, coil attached; vcal steps the input by 10 mV from 40 to 120 ns so
* that the same run measures PA1's DC gain A1 at PA1's outputs
lrx  coilp ca {lrx}
rrx  ca cb {rrx}
vcal cb coiln pwl(0 0 40n 0 41n 10m 120n 10m 121n 0)
xdut coilp coiln rxd ibias vdd c4 c3 c2 c1 c0 pol fire ten vdd 0 aitrx_rx
crxd rxd 0 20f
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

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

* off-state load: a second injector, test_en low, outp ramped 0.1 V in 10 ns
vprb op2 0 pwl(0 {vdd-0.25} 100n {vdd-0.25} 110n {vdd-0.15})
vo2n on2 0 {vdd-0.2}
* on its own supply, so that test_ua holds the receiver alone
vddp vddp 0 {vdd}
ib2  vddp nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xinj2 op2 on2 0 0 0 0 0 0 0 0 vddp nb vddp 0 aitrx_inj

.control
set num_threads=1
save v(xdut.p1p) v(xdut.p1n) v(coilp) v(coiln) i(vdd) i(vprb)
* steps up to 1 ns: against 0.2 ns, lsb_mv moves by 0.002 mV, ret_step_mv by under
* 0.001 mV and t_ramp_ns by under 0.03 ns
tran 1n 1300n
let vp1 = v(xdut.p1p) - v(xdut.p1n)
let vin = v(coilp) - v(coiln)
meas tran p1a find vp1 at=35n
meas tran p1b find vp1 at=115n
meas tran via find vin at=35n
meas tran vib find vin at=115n
let a1 = (p1b - p1a) / (vib - via)
echo "a1 = $&a1"
let vd = vp1 / a1 * 1000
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
* the receiver's supply with test_en low is not reached here (test_en rises at 20 ns
* while the receiver settles); test_ua is the whole receiver's in test mode, idle
meas tran itest avg i(vdd) from=150n to=190n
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
echo "test_ua = $&test_ua"
.endc
.end
