aitrx hyst: slow differential ramp, both trip points read at the receiver input
* -80 mV to +80 mV and back over 2 us each way (0.08 mV/ns). The span holds trips
* of a broken comparator too, as the planted faults need.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param vspan = 0.08
.param tramp = 2u
.include $ROOT/benches/ramp.inc
.end
