shifter_edges: both edges of the level shifter into 20 fF, then ENABLE_H low while IN rises

vvddio vddio 0 {vddio}
vin in 0 pwl(0 0 10n 0 10.2n {vdd} 30n {vdd} 30.2n 0 60n 0 60.2n {vdd})
vinb inb 0 pwl(0 {vdd} 10n {vdd} 10.2n 0 30n 0 30.2n {vdd} 60n {vdd} 60.2n 0)
venable enable 0 pwl(0 {vddio} 50n {vddio} 50.2n 0)
xlow vddio 0 in inb enable out level_shift
xhigh vddio 0 in inb enable outh level_shift_high
cout out 0 20f
couth outh 0 20f

.control
tran 0.05n 80n
let half = v(vddio)[0]/2
meas tran rise_s trig v(in) val=0.9 rise=1 targ v(out) val=$&half rise=1
meas tran fall_s trig v(in) val=0.9 fall=1 targ v(out) val=$&half fall=1
meas tran out_end find v(out) at=79n
meas tran outh_end find v(outh) at=79n
let rise_ns = 1e9*rise_s
let fall_ns = 1e9*fall_s
print rise_ns fall_ns
.endc

.end
