mirror_mc: output over input current with OUT held at V(IN), one mismatch sample
vvdd vdd 0 {vdd}
iin in 0 1u
icas cas 0 1u
eout held 0 in 0 1
vsense out held 0

xdut vdd in cas out mirror_bias

.option reltol=1e-6 abstol=1e-15 vntol=1e-9 gmin=1e-15

.control
op
let copy_pct = 100*(i(vsense)/1u - 1)
print copy_pct
.endc

.end
