comparator_pair_p: input offset of the PMOS comparator's pair at its own tail current, bulk on the tail

vvddio vddio 0 {vddio}
itail vddio tail {tail_current}
rp dp 0 100k
rn dn 0 100k
vinn inn 0 {common_mode*vddio}

* loop sets INP so that DP = DN
einp inp inn dp dn 1e4

xdut inp inn dp dn tail tail pair_cmp_p

.control
op
let offset_mv = 1000*(v(inp) - v(inn))
print offset_mv
.endc

.end
