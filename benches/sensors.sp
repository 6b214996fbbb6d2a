sensors: the three sensor chains on the bias generator, from a reset pulse to the compare instant

* The operating point takes each source's dc value: the bias powered down and the resets
* released, which is the idle state between calibrations, where the chains' VDDIO current is
* read. The transient starts from that state. The bias is enabled in the first ns, the resets
* pulse from 1 to 50 ns, and the outputs are read at the compare instant, 800 ns, and at 3 us.
vbias vddio_bias 0 {vddio}
vchains vddio_chains 0 {vddio}

* The control up-shifters are not built yet. Each control is a VDDIO-level source behind 2 kOhm,
* about the on-resistance of a small 5 V inverter, with 1 ns edges.
vpd pd_drive 0 dc {vddio} pwl(0 {vddio} 1n 0)
rpd pd_drive pd 2k
vrstb rstb_drive 0 dc {vddio} pwl(0 {vddio} 1n {vddio} 2n 0 50n 0 51n {vddio})
rrstb rstb_drive rstb 2k
vrst rst_drive 0 dc 0 pwl(0 0 1n 0 2n {vddio} 50n {vddio} 51n 0)
rrst rst_drive rst 2k

xbias vddio_bias 0 pd ptat biasp1 biasp2 biasn1 bias_gen
xp vddio_chains 0 biasp1 rstb pout sensor_p
xvt vddio_chains 0 biasp2 rstb tvout sensor_vt
xn vddio_chains 0 biasn1 rst nout sensor_n

* Each output, and the PTAT node, carries the input of the comparator that reads it.
cpout pout 0 150f
ctvout tvout 0 150f
cnout nout 0 150f
cptat ptat 0 150f

* Trapezoidal steps drifted slowly in the bias generator while every node stood still, so the
* run uses gear at reltol 1e-4, as the bias bench does.
.option reltol=1e-4 abstol=1e-14 method=gear

.control
op
let idle_na = -1e9*i(vchains)
print idle_na

* Steps of at most 5 ns read the worst settling move 1 % below 1 ns steps, at half the run time.
tran 5n 3u
meas tran pout_v find v(pout) at=800n
meas tran nout_v find v(nout) at=800n
meas tran tvout_v find v(tvout) at=800n
meas tran ptat_v find v(ptat) at=800n
meas tran pout_end find v(pout) at=3u
meas tran nout_end find v(nout) at=3u
meas tran tvout_end find v(tvout) at=3u
meas tran ptat_end find v(ptat) at=3u
meas tran top find v(vddio_chains) at=800n

* smallest distance of a sensor output to either rail
let margin_v = pout_v
let margin_v = (top - pout_v lt margin_v)*(top - pout_v) + (top - pout_v ge margin_v)*margin_v
let margin_v = (nout_v lt margin_v)*nout_v + (nout_v ge margin_v)*margin_v
let margin_v = (top - nout_v lt margin_v)*(top - nout_v) + (top - nout_v ge margin_v)*margin_v
let margin_v = (tvout_v lt margin_v)*tvout_v + (tvout_v ge margin_v)*margin_v
let margin_v = (top - tvout_v lt margin_v)*(top - tvout_v) + (top - tvout_v ge margin_v)*margin_v

* largest move of any output, or of the PTAT node, between the compare instant and 3 us
let pout_mv = 1000*abs(pout_v - pout_end)
let nout_mv = 1000*abs(nout_v - nout_end)
let tvout_mv = 1000*abs(tvout_v - tvout_end)
let ptat_mv = 1000*abs(ptat_v - ptat_end)
let settle_mv = pout_mv
let settle_mv = (nout_mv gt settle_mv)*nout_mv + (nout_mv le settle_mv)*settle_mv
let settle_mv = (tvout_mv gt settle_mv)*tvout_mv + (tvout_mv le settle_mv)*settle_mv
let settle_mv = (ptat_mv gt settle_mv)*ptat_mv + (ptat_mv le settle_mv)*settle_mv

print margin_v settle_mv
print pout_mv nout_mv tvout_mv ptat_mv
.endc

.end
