term_r: the termination alone, differential and common-mode resistance at DC
* Centre tap at the bias's vcm at tt_27 (0.63 to 0.69 V over the corners; the
* figures do not move between 0.55 and 0.69 V). The termination has no supply.
vcm vcm 0 0.65

* differential: 100 uA in at coilp and out at coiln
ipd 0 dp 100u
ind dn 0 100u
xdiff dp dn vcm 0 aitrx_term

* common mode: 100 uA into each end, 200 uA to vcm
ipc 0 cp 100u
inc 0 cn 100u
xcm cp cn vcm 0 aitrx_term

.control
set num_threads=1
save v(dp) v(dn) v(cp) v(cn) v(vcm)
op
let rdiff_ohm = (v(dp) - v(dn)) / 100u
let rcm_ohm = ((v(cp) + v(cn)) / 2 - v(vcm)) / 200u
echo "rdiff_ohm = $&rdiff_ohm"
echo "rcm_ohm = $&rcm_ohm"
.endc
.end
