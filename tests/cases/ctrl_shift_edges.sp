ctrl_shift_edges: the control up-shifter clocked at 20 MHz into a comparator's clock, then held by ENABLE_H

* xdut is clocked from VDD levels with 0.2 ns edges, and OUT and OUTB each carry 100 fF, one
* comparator's clock gates and their wiring. The third cycle is measured. ENABLE_H falls at
* 162 ns while the clock runs on, and both outputs must hold their idle levels.
* xratio is held where its pull-down on A starts to fight the cross-coupled PMOS: A half-way
* up, B at VSS and IN at VDD, so that PMOS has its whole gate drive.
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vin in 0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 50n)
venable enable 0 pwl(0 {vddio} 162n {vddio} 162.2n 0)
xdut vdd vddio 0 in enable out outb ctrl_shift
cout out 0 100f
coutb outb 0 100f

vratio_in ratio_in 0 {vdd}
xratio vdd vddio 0 ratio_in vddio ratio_out ratio_outb ctrl_shift
va xratio.a 0 {vddio/2}
vb xratio.b 0 0

.control
op
let pull_ua = 1e6*@m.xratio.xpdaf0.msky130_fd_pr__nfet_g5v0d10v5[id]
let cross_ua = 1e6*abs(@m.xratio.xcrossa.msky130_fd_pr__pfet_g5v0d10v5[id])
let ratio = pull_ua/cross_ua
print pull_ua cross_ua ratio

tran 0.02n 230n
let vin_half = v(vdd)[0]/2
let half = v(vddio)[0]/2
let low = 0.1*v(vddio)[0]
let high = 0.9*v(vddio)[0]
meas tran rise_s trig v(in) val=$&vin_half rise=3 targ v(out) val=$&half rise=3
meas tran fall_s trig v(in) val=$&vin_half fall=3 targ v(out) val=$&half fall=3
meas tran outb_rise_s trig v(in) val=$&vin_half fall=3 targ v(outb) val=$&half rise=3
meas tran outb_fall_s trig v(in) val=$&vin_half rise=3 targ v(outb) val=$&half fall=3
meas tran rise_edge_s trig v(out) val=$&low rise=3 targ v(out) val=$&high rise=3
meas tran fall_edge_s trig v(out) val=$&high fall=3 targ v(out) val=$&low fall=3
meas tran outb_rise_edge_s trig v(outb) val=$&low rise=3 targ v(outb) val=$&high rise=3
meas tran outb_fall_edge_s trig v(outb) val=$&high fall=3 targ v(outb) val=$&low fall=3
meas tran idle_out_max max v(out) from=170n to=230n
meas tran idle_outb_min min v(outb) from=170n to=230n
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
let outb_rise_ns = 1e9*outb_rise_s
let outb_fall_ns = 1e9*outb_fall_s
let rise_edge_ns = 1e9*rise_edge_s
let fall_edge_ns = 1e9*fall_edge_s
let outb_rise_edge_ns = 1e9*outb_rise_edge_s
let outb_fall_edge_ns = 1e9*outb_fall_edge_s
print rise_ns fall_ns outb_rise_ns outb_fall_ns rise_edge_ns fall_edge_ns outb_rise_edge_ns outb_fall_edge_ns
write ctrl_shift_edges.raw
.endc

.end
