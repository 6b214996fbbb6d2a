mirror_op: small-signal parameters of the output side with OUT held at V(IN)
vvdd vdd 0 {vdd}
iin in 0 1u
icas cas 0 1u
eout out 0 in 0 1

xdut vdd in cas out mirror_bias

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
op
let in_v = v(in)
print in_v
@PROBES@
.endc

.end
