standin_zout: output resistance and node capacitance of the three sensor outputs and the PTAT node, from small-signal runs at the operating point
vbias vddio_bias 0 {vddio}
vchains vddio_chains 0 {vddio}
vpd pd 0 0
vrstb rstb 0 {vddio}
vrst rst 0 0
xbias vddio_bias 0 pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3 bias_gen
xp vddio_chains 0 biasp1 rstb pout sensor_p
xvt vddio_chains 0 biasp2 rstb tvout sensor_vt
xn vddio_chains 0 biasn1 rst nout sensor_n
ip 0 pout dc 0 ac 0
ivt 0 tvout dc 0 ac 0
in 0 nout dc 0 ac 0
it 0 ptat dc 0 ac 0
.control
op
print v(pout) v(tvout) v(nout) v(ptat)
alter ip ac = 0
alter ivt ac = 0
alter in ac = 0
alter it ac = 0
alter ip ac = 1
ac dec 50 1k 10g
let r = mag(v(pout))
let r0_p = r[0]
let half = r[0]/sqrt(2)
meas ac f3_p when r=half fall=1
let c_p = 1/(2*pi*f3_p*r[0])
print r0_p f3_p c_p
alter ip ac = 0
alter ivt ac = 0
alter in ac = 0
alter it ac = 0
alter ivt ac = 1
ac dec 50 1k 10g
let r = mag(v(tvout))
let r0_vt = r[0]
let half = r[0]/sqrt(2)
meas ac f3_vt when r=half fall=1
let c_vt = 1/(2*pi*f3_vt*r[0])
print r0_vt f3_vt c_vt
alter ip ac = 0
alter ivt ac = 0
alter in ac = 0
alter it ac = 0
alter in ac = 1
ac dec 50 1k 10g
let r = mag(v(nout))
let r0_n = r[0]
let half = r[0]/sqrt(2)
meas ac f3_n when r=half fall=1
let c_n = 1/(2*pi*f3_n*r[0])
print r0_n f3_n c_n
alter ip ac = 0
alter ivt ac = 0
alter in ac = 0
alter it ac = 0
alter it ac = 1
ac dec 50 1k 10g
let r = mag(v(ptat))
let r0_t = r[0]
let half = r[0]/sqrt(2)
meas ac f3_t when r=half fall=1
let c_t = 1/(2*pi*f3_t*r[0])
print r0_t f3_t c_t
.endc
.end
