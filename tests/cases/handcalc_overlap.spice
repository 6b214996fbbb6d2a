* Two bins of a 5 V NMOS that overlap from 1.5 to 2 um
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
Msky130_fd_pr__nfet_g5v0d10v5 d g s b wide_model l = {l} w = {w}
.model wide_model.1 nmos (level = 54 lmin = 1E-6 lmax = 2E-6 wmin = 3E-6 wmax = 7E-6 vth0 = 0.8)
.model wide_model.2 nmos (level = 54 lmin = 1.5E-6 lmax = 4E-6 wmin = 3E-6 wmax = 7E-6 vth0 = 0.7)
.ends sky130_fd_pr__nfet_g5v0d10v5
