fe_char: device characterisation for the front end
* Reference Vgs, a pair-density replica's Vgs, the unit mirror's current against
* its drain voltage, a PMOS diode, one rppd (for R = (260*l + 66)/w) and the
* termination's differential resistance.
vdd vdd 0 {vdd}
ib vdd nb 50u
xref nb nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* replica of a pair device at 50 uA: w=10u l=0.13u (56u/5.5)
ib2 vdd nr 50u
xrep nr nr 0 0 sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.45p as=2.9p pd=10.6u ps=21.2u
* unit mirror output: sweep its drain
vdt dt 0 0.3
xt dt nb 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.16p as=1.16p pd=8.58u ps=8.58u
* pmos diode 50uA
ibp np 0 50u
xp np np vdd vdd sg13_lv_pmos w=20u l=0.5u ng=4 ad=2.9p as=2.9p pd=22u ps=22u
vr r1 0 0.1
* termination: 1 mA differential, centre tap at 0.7 V
vtc tc 0 0.7
itp 0 tp 1m
itn tn 0 1m
xterm tp tn tc 0 aitrx_term
xr r1 0 0 rppd w=2u l=4u b=0 m=1
.control
set num_threads=1
op
let vref = v(nb)
let vrep = v(nr)
let vsgp = v(vdd)-v(np)
let rr = 0.1/(-i(vr))
echo "vref = $&vref"
echo "vrep = $&vrep"
echo "vsgp = $&vsgp"
echo "r_2x4 = $&rr"
let rterm = (v(tp)-v(tn))/1e-3
echo "r_term_diff = $&rterm"
dc vdt 0 0.6 0.005
let id = -i(vdt)
meas dc it_010 find id at=0.10
meas dc it_015 find id at=0.15
meas dc it_020 find id at=0.2
meas dc it_030 find id at=0.3
meas dc it_045 find id at=0.45
.endc
.end
