* stand-in for bias_gen and the sensor chains, for the bias_sensors bench's own tests
* BIASN1 sources 4 uA, scaled by f_fast before 3 us, by f_slow from 101 us to 103 us and by f_enable
* from 111.5 us to 113 us of each transient. Each output, and the PTAT node, sits at its level and
* moves by its move in mV at 2 us. bias_gen draws bias_idle nA from its VDDIO and each chain its own
* idle current in nA; the bias current itself comes from VSS, so no supply sees it.
.subckt bias_gen vddio vss pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3
bn vss biasn1 i = 4u*(1 + ({f_fast}-1)*u(3u-time) + ({f_slow}-1)*u(time-101u)*u(103u-time) + ({f_enable}-1)*u(time-111.5u)*u(113u-time))
bptat ptat vss v = {ptat_level} + {ptat_move}*1e-3*u(time-2u)
iidle vddio vss {bias_idle*1e-9}
rp1 biasp1 vss 1meg
rp2 biasp2 vss 1meg
rp3 biasp3 vss 1meg
rp4 biasp4 vss 1meg
rn2 biasn2 vss 1meg
rn3 biasn3 vss 1meg
rpd pd vss 1meg
.ends

.subckt sensor_p vddio vss bias rstb out
bout out vss v = {p_level} + {p_move}*1e-3*u(time-2u)
iidle vddio vss {p_idle*1e-9}
rbias bias vss 1meg
.ends

.subckt sensor_vt vddio vss bias rstb out
bout out vss v = {vt_level} + {vt_move}*1e-3*u(time-2u)
iidle vddio vss {vt_idle*1e-9}
rbias bias vss 1meg
.ends

.subckt sensor_n vddio vss bias rst out
bout out vss v = {n_level} + {n_move}*1e-3*u(time-2u)
iidle vddio vss {n_idle*1e-9}
rbias bias vss 100k
.ends

* the comparators' tail mirrors are kit devices in the bench; here they are only their gates
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b w=1 l=1 nf=1 mult=1
cgate g s 1f
.ends
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b w=1 l=1 nf=1 mult=1
cgate g s 1f
.ends
