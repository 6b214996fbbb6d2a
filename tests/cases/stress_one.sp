stress scan case: one 1.8 V device between VDDIO and VSS
vvddio vddio 0 {vddio}
xdut vddio 0 stress_one
.control
op
write stress_op.raw
tran 0.1n 2n
write stress.raw
.endc
.end
