aitrx mc: the hyst ramp over a narrower span, one mismatch sample a run
* -50 mV to +50 mV and back over 1.25 us each way: the slope of the hyst deck
* (0.08 mV/ns), so each trip reads as it would there (within 0.01 mV at tt_27),
* in 2.6 us instead of 4.1. Trips of the 50 samples lie within 30 mV of zero.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param vspan = 0.05
.param tramp = 1.25u
.include $ROOT/benches/ramp.inc
.end
