stress scan case: two 1.8 V devices at 1.2 V and 2.0 V and two 5 V devices at 4.0 V and 5.2 V, over a 0.4 V base
vbase base 0 0.4
vlow low 0 1.6
vhigh high 0 2.4
vmid mid 0 4.4
vtop top 0 5.6
xlow low base base base sky130_fd_pr__nfet_01v8 w=1 l=0.15
xhigh high base base base sky130_fd_pr__nfet_01v8 w=1 l=0.15
xmid mid base base base sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xtop top base base base sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
.control
tran 0.1n 2n
write stress.raw
.endc
.end
