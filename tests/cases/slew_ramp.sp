slew_ramp: straight edges of known slew for the slew fit

* pad rises at 0.5 V/ns from 10 ns and falls at 0.8 V/ns from 30 ns; short stops at 79 % of its
* swing; steep rises in 0.2 ns, too fast for the 0.1 ns step to put enough samples in its band
vpad pad 0 pwl(0 0 10n 0 16.6n 3.3 30n 3.3 34.125n 0)
vshort short 0 pwl(0 0 10n 0 16n 2.607 30n 2.607 34n 0)
vsteep steep 0 pwl(0 0 10n 0 10.2n 3.3)
rpad pad 0 1k
rshort short 0 1k
rsteep steep 0 1k

.control
tran 0.1n 50n
write slew_ramp.raw v(pad) v(short) v(steep)
.endc

.end
