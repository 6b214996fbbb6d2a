* stand-in bench for the sensors bench's own tests: the current at each chain's BIAS pin with the bias enabled and the resets released

vvddio vddio 0 {vddio}
vpd pd 0 0
vrstb rstb 0 {vddio}
vrst rst 0 0

xbias vddio 0 pd ptat biasp1 biasp2 biasn1 bias_gen
vp biasp1 bias_p 0
vvt biasp2 bias_vt 0
vn biasn1 bias_n 0
xp vddio 0 bias_p rstb pout sensor_p
xvt vddio 0 bias_vt rstb tvout sensor_vt
xn vddio 0 bias_n rst nout sensor_n

.option reltol=1e-4 abstol=1e-14

.control
op
let p_bias_ua = 1e6*i(vp)
let vt_bias_ua = 1e6*i(vvt)
let n_bias_ua = 1e6*i(vn)
print p_bias_ua vt_bias_ua n_bias_ua
.endc

.end
