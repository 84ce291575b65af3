aitrx mc: the hyst ramp over a narrower span, one mismatch sample a run
* -35 mV to +35 mV and back over 0.875 us each way: the slope of the hyst deck
* (0.08 mV/ns), so each trip reads as it would there, in 1.8 us instead of 4.1.
* The samples' trips lie within 25 mV of zero; one past the span is refused.

.include $ROOT/benches/link.inc
.include $ROOT/cells/aitrx_rx.spice
.param vspan = 0.035
.param tramp = 0.875u
.include $ROOT/benches/ramp.inc
.end
