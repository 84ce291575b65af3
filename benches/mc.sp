aitrx mc: the hyst ramp's slope over the trips only, one mismatch sample a run
* From -35 mV: to +2 mV in 20 ns, +2 to +32 mV at the hyst deck's 0.08 mV/ns, to -2 mV in
* 20 ns, -2 to -32 mV at 0.08 mV/ns. Each trip reads as on the hyst ramp, in 0.81 us
* instead of 1.77. The samples' trips lie 5 to 25 mV from zero; aitrx.measure refuses
* one outside a slow window or within its first 5 ns.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param vspan = 0.035
.param vslow0 = 0.002
.param vslow1 = 0.032
.param tfast = 20n
.param tslow = {(vslow1 - vslow0) / 0.08e6}
.param tsettle = 20n
.param t_up0 = {tsettle + tfast}
.param t_up1 = {t_up0 + tslow}
.param t_dn0 = {t_up1 + tfast}
.param t_dn1 = {t_dn0 + tslow}
vramp b coiln pwl(0 {-vspan} {tsettle} {-vspan} {t_up0} {vslow0} {t_up1} {vslow1} {t_dn0} {-vslow0} {t_dn1} {-vslow1})
.include $ROOT/benches/ramp.inc
.end
