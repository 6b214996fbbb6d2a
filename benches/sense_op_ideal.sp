sense_op_ideal: settled chain readings with ideal bias currents, for the sense study's check of its chain term

* The chains' bias currents are the bias generator's at tt, 27 C and 3.3 V on the schematic, so
* over the mismatch samples only the chains' own devices move the readings.
vchains vddio_chains 0 {vddio}
vrstb rstb 0 {vddio}
vrst rst 0 0
ip bias_p 0 0.9822u
ivt bias_vt 0 0.9822u
in vddio_chains bias_n 3.9144u

xp vddio_chains 0 bias_p rstb pout sensor_p
xvt vddio_chains 0 bias_vt rstb tvout sensor_vt
xn vddio_chains 0 bias_n rst nout sensor_n

.option reltol=1e-5

.control
op
let pout_v = v(pout)
let nout_v = v(nout)
let tvout_v = v(tvout)
print pout_v nout_v tvout_v
.endc

.end
