* selftest: the self-test controller (Icarus, through ngspice's d_cosim) on the
* transistor receiver, and in the same run a slow ramp on a second copy of the
* receiver. Run by benches/selftest_cosim.sh (a command bench), which puts a title,
* the signoff header and the cells (aitrx_rx among them) before this text and replaces
* @VVP@ and @ROOT@.
*
* Copy 1 (xst): coil attached, no Tx. The controller drives the injector pins and
* reads rxd; it reports code_rise and code_fall. Copy 2 (xrp): the hyst bench's ramp,
* -80 to +80 mV and back, in series with its coil; the trips are read at its input
* v(rpp) - v(rpn) (review finding R6).
* Figures: hyst_selftest_mv = (code_rise + code_fall - 1) x 3 mV (the nominal LSB),
* hyst_ramp_mv, hyst_error_lsb = |hyst_selftest_mv - hyst_ramp_mv| / 3 mV.
* vos_mv: a DC source in series with both coils, for the self-test's hold-margin case
* (trips near +3 / -27 mV with vos_mv = 11.8 at tt_27).

.include @ROOT@/benches/link.inc
.param vos_mv = 0
.param tsettle = 100n
.param tramp = 2u
.csparam vddc = {vdd}

vdd  vdd 0 {vdd}
vlo  lo 0 0

* copy 1: the receiver under self-test, on (en1 high)
ven1 en1 0 {vdd}
ib1  vdd ib1 50u
cib1 ib1 0 50f
l1   stp s1a {lrx}
r1   s1a s1b {rrx}
vos1 s1b stn {vos_mv * 1m}
xst  stp stn rxd1 ib1 en1 c4 c3 c2 c1 c0 pol fire ten vdd 0 aitrx_rx
crx1 rxd1 0 20f

* copy 2: the ramp
ib2  vdd ib2 50u
cib2 ib2 0 50f
l2   rpp s2a {lrx}
r2   s2a s2b {rrx}
vos2 s2b s2c {vos_mv * 1m}
vramp s2c rpn pwl(0 -0.08 {tsettle} -0.08 {tsettle + tramp} 0.08 {tsettle + 2 * tramp} -0.08)
xrp  rpp rpn rxd2 ib2 vdd lo lo lo lo lo lo lo lo vdd 0 aitrx_rx
crx2 rxd2 0 20f

* both comparators start low
.ic v(xst.cp)=0.4 v(xst.cn)={vdd-0.25} v(xrp.cp)=0.4 v(xrp.cn)={vdd-0.25}

* test clock 50 MHz, reset, start (1 V digital stimulus into adc bridges)
vclk aclk 0 pulse(0 1 10n 0.1n 0.1n 9.9n 20n)
vrst arst 0 pwl(0 0 50n 0 50.1n 1)
vst  ast  0 pwl(0 0 105n 0 105.1n 1 145n 1 145.1n 0)
aadc [aclk arst ast] [clk rst_n st_start] adc1
.model adc1 adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
arxd [rxd1 en1] [rxd en] adcr
.model adcr adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)

* the controller: inputs clk rst_n st_start rxd en; outputs test_en inj_code[4:0]
* inj_pol inj_fire st_done code_rise[4:0] code_fall[4:0]
adut [clk rst_n st_start rxd en]
+ [dten d4 d3 d2 d1 d0 dpol dfire done r4 r3 r2 r1 r0 f4 f3 f2 f1 f0] dut
.model dut d_cosim simulation="ivlng" sim_args=["@VVP@"]

* controls to the receiver at vdd, 50 ps edges (the 1 ns default would stretch them)
adacv [dten d4 d3 d2 d1 d0 dpol dfire] [ten c4 c3 c2 c1 c0 pol fire] dacv
.model dacv dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)
* results as 0/1 V
adac1 [done r4 r3 r2 r1 r0 f4 f3 f2 f1 f0] [adone ar4 ar3 ar2 ar1 ar0 af4 af3 af2 af1 af0] dac1
.model dac1 dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)

.control
set num_threads=1
save v(adone) v(ar4) v(ar3) v(ar2) v(ar1) v(ar0) v(af4) v(af3) v(af2) v(af1) v(af0) v(rpp) v(rpn) v(rxd2)
* steps up to 2 ns between events: the codes and the ramp's trips are those of 0.5 ns
* steps (within 0.01 mV), in two thirds of the time
tran 0.5n 7.8u 0 2n
let n = length(time) - 1
let st_done = v(adone)[n] gt 0.5
let code_rise = 16*(v(ar4)[n] gt 0.5) + 8*(v(ar3)[n] gt 0.5) + 4*(v(ar2)[n] gt 0.5) + 2*(v(ar1)[n] gt 0.5) + (v(ar0)[n] gt 0.5)
let code_fall = 16*(v(af4)[n] gt 0.5) + 8*(v(af3)[n] gt 0.5) + 4*(v(af2)[n] gt 0.5) + 2*(v(af1)[n] gt 0.5) + (v(af0)[n] gt 0.5)
echo "st_done = $&st_done"
echo "code_rise = $&code_rise"
echo "code_fall = $&code_fall"
* the ramp copy's trips, read at its input
let half = vddc / 2
meas tran t_up when v(rxd2)=$&half rise=1
meas tran t_dn when v(rxd2)=$&half fall=1
let vd2 = v(rpp) - v(rpn)
meas tran v_hi find vd2 at=$&t_up
meas tran v_lo find vd2 at=$&t_dn
let hyst_ramp_mv = (v_hi - v_lo) * 1000
echo "hyst_ramp_mv = $&hyst_ramp_mv"
* code 0 means an edge the self-test could not measure: then no error is printed,
* and the row reads as not measured
if (st_done > 0.5) & (code_rise > 0) & (code_fall > 0)
  let hyst_selftest_mv = (code_rise + code_fall - 1) * 3
  let hyst_error_lsb = abs(hyst_selftest_mv - hyst_ramp_mv) / 3
  echo "hyst_selftest_mv = $&hyst_selftest_mv"
  echo "hyst_error_lsb = $&hyst_error_lsb"
else
  echo "selftest: an edge was not measured (code 0) or the controller did not finish"
end
.endc
.end
