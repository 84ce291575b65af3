aitrx hyst: slow differential ramp, both trip points read at the receiver input
* -80 mV to +80 mV and back over 2 us each way (0.08 mV/ns). The span holds trips
* of a broken comparator too, as the planted faults need. Each way is one slow window.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param vspan = 0.08
.param tramp = 2u
.param tsettle = 20n
.param t_up0 = {tsettle}
.param t_up1 = {tsettle + tramp}
.param t_dn0 = {tsettle + tramp}
.param t_dn1 = {tsettle + 2 * tramp}
vramp b coiln pwl(0 {-vspan} {t_up0} {-vspan} {t_up1} {vspan} {t_dn1} {-vspan})
.include $ROOT/benches/ramp.inc
.end
