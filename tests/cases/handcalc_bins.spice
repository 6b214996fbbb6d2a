* Two bins of a 5 V PMOS, 1 to 2 um long with binunit 2 and 2 to 4 um long with binunit 1
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1
Msky130_fd_pr__pfet_g5v0d10v5 d g s b short_model l = {l} w = {w}

.model short_model.1 pmos
+ level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 3E-6
+ wmax = 7E-6 binunit = 2 toxe = 1.2E-8
+ vth0 = -1.1 lvth0 = 1E-7 u0 = 2E-2
+ lint = {5E-8-sw_polycd} wint = 0

.model short_model.2 pmos
+ level = 54 lmin = 2E-6 lmax = 4E-6 wmin = 3E-6
+ wmax = 7E-6 toxe = 1.2E-8 vth0 = -0.9
+ lvth0 = -0.2 u0 = 2.5E-2 k1 = 0.6.1
+ k2 = {0.02+sw_k2}
.ends sky130_fd_pr__pfet_g5v0d10v5
