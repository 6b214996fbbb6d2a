comparator_pair_n: input offset of the NMOS comparator's pair at its own tail current

vvddio vddio 0 {vddio}
itail tail 0 {tail_current}
rp vddio dp 100k
rn vddio dn 100k
vinn inn 0 {common_mode*vddio}

* loop sets INP so that DP = DN
einp inp inn dp dn 1e4

xdut inp inn dp dn tail 0 pair_cmp_n

.control
op
let offset_mv = 1000*(v(inp) - v(inn))
print offset_mv
.endc

.end
