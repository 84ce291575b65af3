vbn_settle: the bias's settling at start-up and after the receiver's own kicks
* The whole receiver (aitrx_rx), so that vbn carries every tail's gate and the
* injector's vbi filter as in use. One run, in order:
*   0 to 1 ns      the 50 uA bench current switched on from 0; vdd already up
*   200 ns         a rising data edge at the Tx: a positive coil pulse flips the comparator high
*   215 ns         a falling edge: a negative pulse flips it low
*   230 ns         test_en high (the controller then waits 200 ns; here 100 ns)
*   330 to 410 ns  the injector fires code 31, pol 1 (the self-test's reset step)
* Normal mode, the data pulses kick vbn at every transition; in test mode, test_en and
* each fire do. The Tx and coils are the rx bench's; k is set as there (a probe run,
* then k60 for a 60 mV smaller sign) times M(25 um)/M(50 um): the largest pulse.
* A fixture beside the receiver gives a tail unit's gm/Id at the bench current, so
* that the post script can take 1% of the tails' current as its tolerance on vbn.
* Figures from aitrx.settle (post script).

.param ui = 1n
.param kc = 0.05
.include $ROOT/benches/link.inc
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/aitrx_rx.spice
.param spacing_um = 25
.csparam mratioc = {mratio}
.csparam kprobec = {kc}
.csparam vddc = {vdd}

* Tx chiplet, as in the rx bench; data high from 200 to 215 ns, 30 ps edges
vddtx vtx 0 {vdd_tx}
vmid vmidtx 0 {vdd_tx / 2}
vdata din 0 pwl(0 0 199.985n 0 200.015n {vdd_tx} 214.985n {vdd_tx} 215.015n 0)
xd1 dinb din vtx 0 sg13g2_inv_4
xd2 txo dinb vtx 0 sg13g2_inv_16
ltx txo txl {ltx}
rtx txl vmidtx {rtx}

* Rx coil
lrx coilp rxl {lrx}
rrx rxl coiln {rrx}
kx ltx lrx {kc}

vdd vdd 0 {vdd}
ib vdd ibias pwl(0 0 1n 50u)
cib ibias 0 50f
* test controls, 100 ps edges: code 31 set at 320 ns
vten ten 0 pwl(0 0 230n 0 230.1n {vdd})
vcod code 0 pwl(0 0 320n 0 320.1n {vdd})
vfir fire 0 pwl(0 0 330n 0 330.1n {vdd} 410n {vdd} 410.1n 0)
vpol pol 0 {vdd}
xdut coilp coiln rxd ibias vdd code code code code code pol fire ten vdd 0 aitrx_rx
crxd rxd 0 20f
* start the comparator low: with no bench current at t = 0 the latch has no state
.ic v(xdut.cp)=0.4 v(xdut.cn)={vdd-0.25}

* gm/Id fixture: a bias unit as a diode at 50 uA, and a copy with its gate 1 mV
* higher and its drain at the diode's voltage
ifx vdd nf 50u
xf0 nf nf 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vf1 nf1 nf 1m
ef1 df 0 nf 0 1
xf1 df nf1 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
if mratioc < 0
  echo "vbn_settle: spacing_um has no entry in benches/link.inc"
  quit 1
end
save v(coilp) v(coiln) v(rxd) v(xdut.vbn) v(xdut.vcm) i(ef1)
* probe: both pulses with the starting k
tran 2p 216n 0 20p
let vd = v(coilp) - v(coiln)
meas tran ppos max vd from=200n to=201n
meas tran pneg min vd from=215n to=216n
let kuse = kprobec * 0.06 / min(ppos, -pneg) * mratioc
alterparam kc = $&kuse
reset
tran 2p 410n 0 20p
let vd = v(coilp) - v(coiln)
meas tran pulse_pos max vd from=200n to=201n
meas tran pulse_neg min vd from=215n to=216n
let pulse_pos_mv = pulse_pos * 1000
let pulse_neg_mv = -pulse_neg * 1000
echo "pulse_pos_mv = $&pulse_pos_mv"
echo "pulse_neg_mv = $&pulse_neg_mv"
* gm/Id of the unit, 1/V, at the end of the start-up window
meas tran ifx1 find i(ef1) at=199n
let gm_id = (-ifx1 / 50u - 1) / 1m
echo "vdd=$&vddc" > vbn_settle.meta
echo "gm_id=$&gm_id" >> vbn_settle.meta
echo "t_on=0" >> vbn_settle.meta
echo "t_rise=200e-9" >> vbn_settle.meta
echo "t_fall=215e-9" >> vbn_settle.meta
echo "t_ten=230e-9" >> vbn_settle.meta
echo "t_fire=330e-9" >> vbn_settle.meta
echo "t_end=410e-9" >> vbn_settle.meta
write vbn_settle.raw v(coilp) v(coiln) v(rxd) v(xdut.vbn) v(xdut.vcm)
.endc
.end
