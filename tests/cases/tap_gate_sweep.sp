tap_gate_sweep: on-resistance of each side of the tap gate over the taps' range, and the off side's leakage

* The selected tap sweeps from 0.2 to 0.8 of VDDIO, and OUT is held 10 mV above it, so the
* on-resistance is 10 mV over the current. xup has SEL high and passes UPPER, while its LOWER
* sits at 0.2 of VDDIO; xlow has SEL low and passes LOWER, while its UPPER sits at 0.8 of
* VDDIO. The off side's leakage is the current that its own source supplies.
vvddio vddio 0 {vddio}
vsel sel 0 {vddio}
vselb selb 0 0
vfraction fraction 0 0.5
etap tap 0 fraction 0 {vddio}

xup vddio 0 sel selb tap lower_off up_out tap_gate
vup_delta up_out tap 10m
elower_off lower_off_source 0 vddio 0 0.2
vlower_off lower_off lower_off_source 0

xlow vddio 0 selb sel upper_off tap low_out tap_gate
vlow_delta low_out tap 10m
eupper_off upper_off_source 0 vddio 0 0.8
vupper_off upper_off upper_off_source 0

.control
dc vfraction 0.2 0.8 0.005
let up_ohm = 0.01/abs(i(vup_delta))
let low_ohm = 0.01/abs(i(vlow_delta))
let upper_kohm = vecmax(up_ohm)/1000
let lower_kohm = vecmax(low_ohm)/1000
let upper_off_na = 1e9*vecmax(abs(i(vupper_off)))
let lower_off_na = 1e9*vecmax(abs(i(vlower_off)))
print upper_kohm lower_kohm upper_off_na lower_off_na
.endc

.end
