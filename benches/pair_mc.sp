pair_mc: input offset of the comparator pair at a fixed tail current

* supply and bias
vvdd vdd 0 {vdd}
itail tail 0 10u
rp vdd dp 100k
rn vdd dn 100k

* common mode, 2.11 V at 3.3 V, a fraction of VDDIO like the taps
vinn inn 0 {0.64*vdd}

* loop sets INP so that DP = DN
einp inp inn dp dn 1e4

xdut inp inn dp dn tail 0 pair_cmp

.control
op
let offset_mv = 1000*(v(inp)-v(inn))
let tail_v = v(tail)
print offset_mv tail_v
.endc

.end
