bias_vbn: the bias alone, one tail unit's current from vbn, and vcm
* ibias from the bench's bias generator (benches/biasgen.inc), en high. The unit's
* drain is held at 0.23 V, PA1's tail node in the receiver at tt_27 (0.20 to 0.25 V
* over the corners). The tails' gates put only capacitance on vbn, which an operating
* point does not see, so none is added.
vdd vdd 0 {vdd}
ven en 0 {vdd}
xdut ibias en vbn vcm vdd 0 aitrx_bias

* bias generator
.include $ROOT/benches/biasgen.inc

* one tail unit
vdu du 0 0.23
xu du vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.control
set num_threads=1
save i(vdu) i(vib) v(vbn) v(vcm)
op
let unit_ua = -i(vdu) * 1e6
let ibias_ua = i(vib) * 1e6
let vbn_v = v(vbn)
let vcm_v = v(vcm)
echo "unit_ua = $&unit_ua"
echo "ibias_ua = $&ibias_ua"
echo "vbn_v = $&vbn_v"
echo "vcm_v = $&vcm_v"
.endc
.end
