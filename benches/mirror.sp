mirror: copy error of the cascoded bias mirror over its output range

.param iin=1u ratio=1
.csparam iin={iin}
.csparam ratio={ratio}
.csparam top={vdd-0.8}

* supply, and the input and cascode bias currents sunk from the mirror
vvdd vdd 0 {vdd}
iin in 0 {iin}
icas cas 0 {iin}

* output held by a source that is swept over the range
vout out 0 0.4

xdut vdd in cas out mirror_bias

* The error is a few 1e-4 of the current, so the solver must resolve far finer than that,
* and gmin is taken off the junctions to keep it out of the output conductance.
.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
dc vout 0.4 $&top 0.01
let copy = i(vout)/iin
let error_pct = vecmax(100*abs(copy - ratio)/ratio)
let last = length(copy) - 1
let iout_low_ua = 1e6*i(vout)[0]
let iout_high_ua = 1e6*i(vout)[last]
let low_end_pct = 100*(copy[0] - ratio)/ratio
let high_end_pct = 100*(copy[last] - ratio)/ratio
let cascode_vsd_top_v = v(xdut.n2)[last] - v(out)[last]
print error_pct iout_low_ua iout_high_ua low_end_pct high_end_pct cascode_vsd_top_v

* bias point with OUT at its lowest
op
let in_v = v(in)
let cas_v = v(cas)
let mirror_vsd_v = v(vdd) - v(xdut.n2)
print in_v cas_v mirror_vsd_v
.endc

.end
