shifter_op: both idle levels of the level shifter at one setting of IN, INB and ENABLE_H

vvddio vddio 0 {vddio}
vin in 0 {vin}
vinb inb 0 {vinb}
venable enable 0 {venable}
xlow vddio 0 in inb enable out level_shift
xhigh vddio 0 in inb enable outh level_shift_high

.control
op
let out_v = v(out)
let outh_v = v(outh)
let idle_na = -1e9*i(vvddio)
print out_v outh_v idle_na
.endc

.end
