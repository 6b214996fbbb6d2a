shifter_ratio: the level shifter's pull-down against its cross-coupled PMOS as it starts to flip

* A is held half-way up and B at VSS, so the PMOS on A has its whole gate drive while the
* pull-down on A, with IN at VDD and ENABLE_H at VDDIO, fights it.
vvddio vddio 0 {vddio}
vin in 0 {vdd}
vinb inb 0 0
venable enable 0 {vddio}
xdut vddio 0 in inb enable out level_shift
va xdut.a 0 {vddio/2}
vb xdut.b 0 0

.control
op
let pull_ua = 1e6*@m.xdut.xpdaf0.msky130_fd_pr__nfet_g5v0d10v5[id]
let cross_ua = 1e6*abs(@m.xdut.xcrossa.msky130_fd_pr__pfet_g5v0d10v5[id])
let ratio = pull_ua/cross_ua
print pull_ua cross_ua ratio
.endc

.end
