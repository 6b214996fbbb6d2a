core_sweep: drain current of one core finger of the bias generator against its gate, drain at 1 V

vd d 0 1.0
vg g 0 0.2
xm d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={core_w} l={core_l} mult=1 m=1

.control
dc vg 0.2 1.2 0.002
wrdata sweep.txt i(vd)
.endc

.end
