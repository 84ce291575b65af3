* selftest_cosim_hold3: controller (d_cosim, Icarus) + transistor injector +
* behavioural receiver with a 3 mV hold margin: trips +3 / -29 mV.
* Run by benches/selftest_cosim.sh (command bench), which puts a title, the
* signoff header and the cells before this text and replaces @VVP@.
*
* The review's case: a full-scale reset (code 31, about 90 mV) returns 20 x
* slower as 4.65 mV of the other sign, which would flip back a comparator
* whose hold margin is 3 mV. This injector returns 50 x slower (1.7 mV at
* tt_27, inj_lsb), so the reset holds and both edges are measured.
* Expected at tt_27 (LSB 3.0 mV, code 1 = 3.1 mV): code_rise 1 or 2 (the
* +3.0 mV trip sits on code 1), code_fall 10 (29 / 3.0 = 9.7).
*
* Receiver STAND-IN: PA1 as in inj_lsb (rppd 800 ohm loads, 80 fF, 250 uA a
* side, A1 = 1.7); the rest of the chain is a B-source comparator on the
* input-referred PA1 output, with hysteresis and a 100 ps lag, until the
* transistor chain exists.

.param a1 = 1.7
.param trip_hi = 3.0m
.param trip_lo = -29.0m

vdd  vdd  0 {vdd}
vddi vddi 0 {vdd}
ib   vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u

* PA1 stand-in
xrlp vdd outp 0 rppd w=2u l=5.88u b=0 m=1
xrln vdd outn 0 rppd w=2u l=5.88u b=0 m=1
clp  outp 0 80f
cln  outn 0 80f
itp  outp 0 250u
itn  outn 0 250u

* injector (transistors)
xinj outp outn ac4 ac3 ac2 ac1 ac0 apol afire aten nb vddi 0 aitrx_inj

* comparator stand-in: vin = v(outp, outn) / A1; q goes high above trip_hi,
* low below trip_lo (threshold chosen by the lagged state qd)
bvin vin 0 v = (v(outp) - v(outn)) / {a1}
bth  th  0 v = {trip_hi} + ({trip_lo} - {trip_hi}) * (0.5 + 0.5 * tanh((v(qd) - 0.5) / 0.02))
bq   qi  0 v = 0.5 + 0.5 * tanh((v(vin) - v(th)) / 0.2m)
rq   qi  qd 1k
cq   qd  0  100f
.ic v(qd) = 0

* test clock 50 MHz, reset, start (1 V digital stimulus into adc bridges)
vclk aclk 0 pulse(0 1 10n 0.1n 0.1n 9.9n 20n)
vrst arst 0 pwl(0 0 50n 0 50.1n 1)
vst  ast  0 pwl(0 0 105n 0 105.1n 1 145n 1 145.1n 0)
aadc [aclk arst ast qd] [clk rst_n st_start rxd] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* the controller: inputs clk rst_n st_start rxd; outputs test_en
* inj_code[4:0] inj_pol inj_fire st_done code_rise[4:0] code_fall[4:0]
adut [clk rst_n st_start rxd]
+ [ten c4 c3 c2 c1 c0 pol fire done r4 r3 r2 r1 r0 f4 f3 f2 f1 f0] dut
.model dut d_cosim simulation="ivlng" sim_args=["@VVP@"]

* controls to the injector at vdd, 50 ps edges (the 1 ns default would stretch them)
adacv [ten c4 c3 c2 c1 c0 pol fire] [aten ac4 ac3 ac2 ac1 ac0 apol afire] dacv
.model dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* results as 0/1 V
adac1 [done r4 r3 r2 r1 r0 f4 f3 f2 f1 f0] [adone ar4 ar3 ar2 ar1 ar0 af4 af3 af2 af1 af0] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

.control
set num_threads=1
save v(adone) v(ar4) v(ar3) v(ar2) v(ar1) v(ar0) v(af4) v(af3) v(af2) v(af1) v(af0) v(afire) v(vin) v(qd) v(ac4) v(ac3) v(ac2) v(ac1) v(ac0) v(apol)
tran 0.5n 7.8u
let n = length(time) - 1
let st_done = v(adone)[n] gt 0.5
let code_rise = 16*(v(ar4)[n] gt 0.5) + 8*(v(ar3)[n] gt 0.5) + 4*(v(ar2)[n] gt 0.5) + 2*(v(ar1)[n] gt 0.5) + (v(ar0)[n] gt 0.5)
let code_fall = 16*(v(af4)[n] gt 0.5) + 8*(v(af3)[n] gt 0.5) + 4*(v(af2)[n] gt 0.5) + 2*(v(af1)[n] gt 0.5) + (v(af0)[n] gt 0.5)
* hysteresis read from the codes, in LSB: (code_rise + code_fall - 1);
* the stand-in's is 32 mV = 10.7 LSB at 3.0 mV
let hyst_selftest_lsb = code_rise + code_fall - 1
meas tran vin_max max v(vin) from=200n to=7.8u
meas tran vin_min min v(vin) from=200n to=7.8u
let vin_max_mv = vin_max * 1000
let vin_min_mv = vin_min * 1000
echo "st_done = $&st_done"
echo "code_rise = $&code_rise"
echo "code_fall = $&code_fall"
echo "hyst_selftest_lsb = $&hyst_selftest_lsb"
echo "vin_max_mv = $&vin_max_mv"
echo "vin_min_mv = $&vin_min_mv"
wrdata seq.txt v(afire) v(ac4) v(ac3) v(ac2) v(ac1) v(ac0) v(apol) v(qd) v(vin)
.endc
.end
