follower: settled output of the P source-follower chain after a reset to VDDIO

* supply, and the bias current sunk from the reference
vvddio vddio 0 {vdd}
ibias bias 0 1u

* IN sits at VDDIO for the transient's initial solution, which holds both followers off and leaves
* s1 and OUT at the rail as the sensor's reset does. It then falls to VSS, where the P sensor reads.
* The op takes the dc value, 0 V, instead.
vin in 0 dc 0 pwl(0 {vdd} 1n 0)

xdut in out bias vddio 0 follower_p

.control
op
let out_op_v = v(out)
print out_op_v

* The chain settles to 0.1 mV within 0.5 us at every corner on the schematic, so 5 us leaves room
* for the layout's wells and wiring. Steps of 10 ns left some 25 uV of numerical lag at the end.
tran 2n 5u
let last = length(v(out)) - 1
let out_v = v(out)[last]
let s1_v = v(xdut.s1)[last]
let headroom_v = v(vddio)[last] - out_v
let settle_mv = 1000*(out_v - op1.out_op_v)
print out_v s1_v headroom_v settle_mv
.endc

.end
