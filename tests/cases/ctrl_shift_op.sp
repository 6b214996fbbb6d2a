ctrl_shift_op: the control up-shifter's outputs and supply currents at one setting of VDD, IN and ENABLE_H

vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
vin in 0 {vin}
venable enable 0 {venable}
xdut vdd vddio 0 in enable out outb ctrl_shift

.control
op
let out_v = v(out)
let outb_v = v(outb)
let idle_na = -1e9*i(vvddio)
let core_na = -1e9*i(vvdd)
print out_v outb_v idle_na core_na
.endc

.end
