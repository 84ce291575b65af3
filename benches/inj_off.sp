inj_off: the load that the isolated injector leaves on PA1's outputs

* PA1's output at its common mode: 870 ohm to vdd carrying the side current of 0.265 mA
.param rload = 870
.param iside = 0.265m
.param fmeas = 1g

.csparam fm = {fmeas}

vdd vdd 0 {vdd}

* tail bias as the bias block gives it: 50 uA into one tail unit
ib vdd vbn 50u
xref vbn vbn 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* each output: PA1's load and its side current, and a 1 A AC probe (one side at a time)
rlp vdd outp {rload}
rln vdd outn {rload}
isp outp 0 {iside}
isn outn 0 {iside}
iap 0 outp dc 0 ac 1
ian 0 outn dc 0 ac 0

* normal mode: test_en low, en high, every control low
xinj outp outn 0 0 0 0 0 0 0 0 vdd vbn vdd 0 aitrx_inj

.control
set num_threads=1
save v(outp) v(outn)
* each ac run starts a new plot: carry each side's figure across with set
let w = 2 * pi * fm
ac lin 1 $&fm $&fm
let cp = imag(1 / v(outp)) / w * 1e15
set capp = $&cp
alter @iap[acmag] = 0
alter @ian[acmag] = 1
ac lin 1 $&fm $&fm
let cn = imag(1 / v(outn)) / w * 1e15
set capn = $&cn
op
let vcm = v(outp)
let cap_offp_ff = $capp
let cap_offn_ff = $capn
let cap_off_ff = max(cap_offp_ff, cap_offn_ff)
echo "vcm = $&vcm"
echo "cap_offp_ff = $&cap_offp_ff"
echo "cap_offn_ff = $&cap_offn_ff"
echo "cap_off_ff = $&cap_off_ff"
.endc
.end
