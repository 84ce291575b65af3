fe_noise: input-referred noise ESTIMATE of the front end (coil, termination, PA1, PA2)
* A differential source in series with the Rx coil (lrx, rrx of the link), the
* termination with its centre tap on the bias's vcm, PA1 and PA2 biased by aitrx_bias.
* Output: PA2's differential output, the comparator's input. Loads as in the macro:
* the injector with test_en low and wire estimates; the comparator's input
* pair as 25 fF a side, an ESTIMATE (its operating point at zero input is its
* metastable point, which .noise cannot use).
* Band 10 MHz to 5 GHz: above it the chain's two poles (about 3.5 GHz) and the
* 70 ps coil pulse's spectrum have both fallen away; below it noise moves slower
* than the PRBS-7 pattern repeats (127 ns) and acts as a drifting offset.
* The ideal bench current and supply make no noise; the coil's series loss does.
* No KLU: it breaks .noise.
* Prints: a_dc, a_coil_dc, a_1g (gains from the source, and from the coil's
* terminals at 10 MHz); vn_in_rms_uv (ngspice's input-referred noise over the
* band); vn_out_rms_uv (at PA2's output); vn_trip_rms_uv (that output noise over
* a_dc: where the trip points, read on a slow ramp, sit); vn_in_1g_nv, vn_out_1g_nv
* (densities at 1 GHz, nV/sqrt(Hz)); vn_out_wide_rms_uv (1 MHz to 30 GHz);
* rppd_noise_ratio (an rppd's noise over a plain resistor's 4kTR). The post script
* (aitrx.noise) gives each group's share of the output noise power in the band.
vdd vdd 0 {vdd}
ib vdd ibias 50u
cib ibias 0 50f
xb ibias vdd vbn vcm vdd 0 aitrx_bias
lrx coilp a {lrx}
rrx a b {rrx}
vsig b coiln dc 0 ac 1
xterm coilp coiln vcm 0 aitrx_term
xpa1 coilp coiln p1p p1n vbn vdd 0 aitrx_pa1
* the injector, test mode off
xinj p1p p1n 0 0 0 0 0 0 0 0 vdd vbn vdd 0 aitrx_inj
xpa2 p1p p1n p2p p2n vbn vdd 0 aitrx_pa2
* wire estimates, PA1 to PA2 and PA2 to the comparator (the macro extracts about 10 and 6 fF)
cw1p p1p 0 11f
cw1n p1n 0 11f
cw2p p2p 0 9f
cw2n p2n 0 9f
* comparator input pair: ESTIMATE, 25 fF a side (see above)
cc1 p2p 0 25f
cc2 p2n 0 25f

* rppd noise check: one termination half (70 ohm) against a plain resistor, each
* fed by its own current source; no node is shared with the front end
irq 0 nq dc 0 ac 1
xrq nq 0 0 rppd w=4e-6 l=0.82e-6 b=0 m=1
irr 0 nr dc 0 ac 1
rrr nr 0 70

.include $ROOT/benches/link.inc

.control
set num_threads=1
* gains from the series source at 10 MHz (the slow gain the trip points are read
* through) and at 1 GHz; from the coil's terminals at 10 MHz
ac dec 40 1e7 5e9
let h = mag(v(p2p) - v(p2n))
let hc = mag((v(p2p) - v(p2n)) / (v(coilp) - v(coiln)))
meas ac a_dc find h at=1e7
meas ac a_coil_dc find hc at=1e7
meas ac a_1g find h at=1e9
set a_dc_s = $&a_dc
* the band, with each device's integrated share in the totals (summary argument)
noise v(p2p, p2n) vsig dec 40 1e7 5e9 1
let vn_in_rms_uv = inoise_total * 1e6
let vn_out_rms_uv = onoise_total * 1e6
let vn_trip_rms_uv = onoise_total * 1e6 / $a_dc_s
echo "vn_in_rms_uv = $&vn_in_rms_uv"
echo "vn_out_rms_uv = $&vn_out_rms_uv"
echo "vn_trip_rms_uv = $&vn_trip_rms_uv"
* every device's integrated output noise, for the post script's shares
print all > fe_noise_terms.txt
* the densities at 1 GHz: one point, so the spectra (the third noise plot) are scalars
noise v(p2p, p2n) vsig lin 1 1e9 1e9
setplot noise3
let vn_in_1g_nv = inoise_spectrum * 1e9
let vn_out_1g_nv = onoise_spectrum * 1e9
echo "vn_in_1g_nv = $&vn_in_1g_nv"
echo "vn_out_1g_nv = $&vn_out_1g_nv"
* the output noise over 1 MHz to 30 GHz: what the band leaves out
noise v(p2p, p2n) vsig dec 20 1e6 3e10
let vn_out_wide_rms_uv = onoise_total * 1e6
echo "vn_out_wide_rms_uv = $&vn_out_wide_rms_uv"
* rppd against 4kTR: a resistor's output density times its transimpedance
* (onoise / inoise) is 4kT whatever its value; the plain resistor is the reference
noise v(nq) irq lin 2 1e8 2e8
set pq = $&onoise_total
set qq = $&inoise_total
noise v(nr) irr lin 2 1e8 2e8
let rppd_noise_ratio = ($pq * $qq) / (onoise_total * inoise_total)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
.endc
.end
