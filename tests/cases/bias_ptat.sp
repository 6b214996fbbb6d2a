bias_ptat: PTAT voltage and NMOS-side bias current of the bias generator 5 us after a fast VDDIO ramp

vvddio vddio 0 pwl(0 0 100n {vddio})
vpd pd 0 0
vp1 biasp1 0 {vddio-1.2}
vp2 biasp2 0 {vddio-1.2}
vn1 biasn1 0 1.0
vp3 biasp3 0 {vddio-1.2}
vp4 biasp4 0 {vddio-1.2}
vn2 biasn2 0 1.0
vn3 biasn3 0 1.0

xdut vddio 0 pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3 bias_gen

.option reltol=1e-4 abstol=1e-14 method=gear

.control
tran 10n 5u
meas tran ptat_end find v(ptat) at=5u
meas tran biasn_a find i(vn1) at=5u
meas tran ng_end find v(xdut.ng) at=5u
meas tran nr_end find v(xdut.nr) at=5u
let bias_ua = 1e6*biasn_a
let ptat_v = ptat_end
let ng_v = ng_end
let nr_v = nr_end
print ptat_v bias_ua ng_v nr_v
.endc

.end
