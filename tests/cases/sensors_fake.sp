* stand-in for bias_gen and the sensor chains, for the sensors bench's own tests: each output sits at its level from the start and moves by its move in mV at 2 us, each chain draws its idle current in nA from VDDIO, and bias_gen draws 1 mA from its own VDDIO
.subckt bias_gen vddio vss pd ptat biasp1 biasp2 biasn1
bptat ptat vss v = {ptat_level} + {ptat_move}*1e-3*u(time-2u)
ibias vddio vss 1m
rp1 biasp1 vss 1meg
rp2 biasp2 vss 1meg
rn1 biasn1 vss 1meg
rpd pd vss 1meg
.ends

.subckt sensor_p vddio vss bias rstb out
bout out vss v = {p_level} + {p_move}*1e-3*u(time-2u)
iidle vddio vss {p_idle*1e-9}
.ends

.subckt sensor_vt vddio vss bias rstb out
bout out vss v = {vt_level} + {vt_move}*1e-3*u(time-2u)
iidle vddio vss {vt_idle*1e-9}
.ends

.subckt sensor_n vddio vss bias rst out
bout out vss v = {n_level} + {n_move}*1e-3*u(time-2u)
iidle vddio vss {n_idle*1e-9}
.ends
