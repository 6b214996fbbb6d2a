power_up: VDDIO current with ENABLE_H low, while VDDIO rises before VDD and while VDD falls under VDDIO

* ENABLE_H stays low from the chip's power-on reset throughout. VDDIO rises in 1 us with VDD at
* 0 V, and is read 0.4 us later. VDD then rises to 1.8 V and falls back to 0 V while VDDIO stays,
* and VDDIO is read again 0.4 us after VDD is gone. DOUT and the code bits follow VDD through 1 kOhm,
* so every leg would be asked on as VDD falls.
vvddio vddio 0 pwl(0 0 1u {vddio})
vvdd vdd 0 pwl(0 0 1.6u 0 2.1u {vdd} 2.6u {vdd} 3.1u 0)
venable enable 0 0
rdout vdd dout 1k
rcode1 vdd code1 1k
rcode2 vdd code2 1k
rcode3 vdd code3 1k

xpre vdd vddio 0 dout code1 code2 code3 code1 code2 code3 enable pga pgb pgc pg0 nga ngb ngc ng0 pre_driver
vstage vddio stage_supply 0
xstage stage_supply 0 pad pga pgb pgc pg0 nga ngb ngc ng0 out_stage
cpad pad 0 20p

.control
tran 20n 3.6u
write power_up.raw
meas tran vddio_first avg i(vvddio) from=1.4u to=1.5u
meas tran vddio_second avg i(vvddio) from=3.5u to=3.6u
meas tran pad_peak_v max v(pad) from=0 to=3.6u
let stage_ua = 1e6*abs(i(vstage))
meas tran stage_peak_ua max stage_ua from=0 to=3.6u
let first_ua = -1e6*vddio_first
let second_ua = -1e6*vddio_second

* the larger magnitude, so that current flowing back into VDDIO counts too
let vddio_ua = abs(first_ua)
let vddio_ua = (abs(second_ua) gt vddio_ua)*abs(second_ua) + (abs(second_ua) le vddio_ua)*vddio_ua
print first_ua second_ua vddio_ua
.endc

.end
