legs: current of each leg of the finger array against its weight

.param k1=2 k2=3 k3=4
.csparam k1={k1}
.csparam k2={k2}
.csparam k3={k3}

* source and well on VDDIO, every gate and drain at half of it
vs s 0 {vdd}
vb b 0 {vdd}
vg g 0 {vdd/2}
vd1 d1 0 {vdd/2}
vd2 d2 0 {vdd/2}
vd3 d3 0 {vdd/2}

xdut s d1 d2 d3 g g g b legs_pfet

.option reltol=1e-6 abstol=1e-12

.control
op
let total = i(vd1) + i(vd2) + i(vd3)
let unit = total/(k1 + k2 + k3)
let leg1_error_pct = 100*(i(vd1)/k1/unit - 1)
let leg2_error_pct = 100*(i(vd2)/k2/unit - 1)
let leg3_error_pct = 100*(i(vd3)/k3/unit - 1)

* largest magnitude of the three
let a1 = abs(leg1_error_pct)
let a2 = abs(leg2_error_pct)
let a3 = abs(leg3_error_pct)
let a12 = (a1 ge a2)*a1 + (a1 lt a2)*a2
let ratio_error_pct = (a12 ge a3)*a12 + (a12 lt a3)*a3
let unit_ma = 1e3*unit
print ratio_error_pct leg1_error_pct leg2_error_pct leg3_error_pct unit_ma
.endc

.end
