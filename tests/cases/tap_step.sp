tap_step: a comparator's tap side from the upper to the lower P tap, through the ladder and a tap gate

* The ladder is on, and the select steps from P_UPPER to P_LOWER at 10 ns, as between the two
* compares of a calibration. The tap side of the comparator is the pair primitive's INN, with an
* ideal 10 uA tail and 100 kOhm loads; its INP is held at the lower tap's fraction of VDDIO.
vvddio vddio 0 {vddio}
vpd pd 0 0
xl vddio 0 pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower ref_ladder

vsel sel 0 dc {vddio} pwl(0 {vddio} 10n {vddio} 11n 0)
vselb selb 0 dc 0 pwl(0 0 10n 0 11n {vddio})
xupn tap sel p_upper 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1
xupp tap selb p_upper vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1
xlon tap selb p_lower 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1
xlop tap sel p_lower vddio sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 mult=1 m=1

xpair inp tap dp dn tail 0 pair_cmp
itail tail 0 10u
rdp vddio dp 100k
rdn vddio dn 100k
vinp inp 0 {0.5677*vddio}

.control
op
let lower = v(p_lower)
print lower
set lower_v = "$&lower"
tran 0.5n 400n
let error_mv = 1000*(v(tap) - $lower_v)
meas tran kick_mv max error_mv from=11n to=20n
meas tran next_cycle_mv find error_mv at=35n
meas tran after_50ns_mv find error_mv at=60n
meas tran after_150ns_mv find error_mv at=160n
meas tran settled_mv find error_mv at=399n
.endc

.end
