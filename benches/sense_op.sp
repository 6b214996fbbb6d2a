sense_op: settled sensor readings and ladder taps at the operating point, for the sense study

* Bias and ladder on, resets released. The chains' bias currents pass through zero-volt sources so
* that the study can tell a reading's own mismatch from that of the current that it runs at.
vbias vddio_bias 0 {vddio}
vchains vddio_chains 0 {vddio}
vladder vddio_ladder 0 {vddio}
vpd pd 0 0
vrstb rstb 0 {vddio}
vrst rst 0 0

xbias vddio_bias 0 pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3 bias_gen
vip biasp1 bias_p 0
vivt biasp2 bias_vt 0
vin bias_n biasn1 0
xp vddio_chains 0 bias_p rstb pout sensor_p
xvt vddio_chains 0 bias_vt rstb tvout sensor_vt
xn vddio_chains 0 bias_n rst nout sensor_n
xladder vddio_ladder 0 pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower ref_ladder

.option reltol=1e-5

.control
op
let pout_v = v(pout)
let nout_v = v(nout)
let tvout_v = v(tvout)
let ptat_v = v(ptat)
let vddio_v = v(vddio_chains)
let ip_ua = 1e6*i(vip)
let ivt_ua = 1e6*i(vivt)
let in_ua = 1e6*i(vin)
let vt_upper_v = v(vt_upper)
let vt_lower_v = v(vt_lower)
let p_upper_v = v(p_upper)
let p_lower_v = v(p_lower)
let n_upper_v = v(n_upper)
let n_lower_v = v(n_lower)
let t_upper_v = v(t_upper)
let t_lower_v = v(t_lower)
print pout_v nout_v tvout_v ptat_v vddio_v
print ip_ua ivt_ua in_ua
print vt_upper_v vt_lower_v p_upper_v p_lower_v n_upper_v n_lower_v t_upper_v t_lower_v
.endc

.end
