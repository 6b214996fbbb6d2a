bias_sensors: the bias generator's enable into the three sensor chains, its start-up after VDDIO ramps, and its PTAT voltage

* One read of the cells, three transients, each from its own operating point:
*   1. the calibration start: from the idle state (VDDIO up, PD high, resets released) PD falls at
*      1 ns and the resets pulse from 1 to 50 ns. The chains' outputs are read at the compare
*      instant, 800 ns, and at 3 us.
*   2. from VDDIO at 0, a ramp up in 100 us, then a power-down from 105 to 110 us. The ramp's
*      start is read at 102 us and the enable's at 112 us, each against the value at 130 us.
*   3. from VDDIO at 0, a ramp up in 100 ns, read at 2.1 us against the value at 20 us.
* The idle currents of the bias generator and of the chains are read at the first operating
* point, each from its own supply. Both supplies follow one waveform.
vbias vddio_bias 0 dc {vddio} pwl(0 {vddio} 1 {vddio})
vchains vddio_chains 0 dc {vddio} pwl(0 {vddio} 1 {vddio})

* The control up-shifters are not built yet. Each control is a VDDIO-level source behind 2 kOhm,
* about the on-resistance of a small 5 V inverter, with 1 ns edges.
vpd pd_drive 0 dc {vddio} pwl(0 {vddio} 1n 0)
rpd pd_drive pd 2k
vrstb rstb_drive 0 dc {vddio} pwl(0 {vddio} 1n {vddio} 2n 0 50n 0 51n {vddio})
rrstb rstb_drive rstb 2k
vrst rst_drive 0 dc 0 pwl(0 0 1n 0 2n {vddio} 50n {vddio} 51n 0)
rrst rst_drive rst 2k

* Zero-volt sources read the bias currents into the chains' references.
vbp1 biasp1 bias_p 0
vbp2 biasp2 bias_vt 0
vbn1 biasn1 bias_n 0

xbias vddio_bias 0 pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3 bias_gen
xp vddio_chains 0 bias_p rstb pout sensor_p
xvt vddio_chains 0 bias_vt rstb tvout sensor_vt
xn vddio_chains 0 bias_n rst nout sensor_n

* Each reading carries its comparator's input at its operating point, 85 fF on the NMOS-input
* comparators and 142 fF on the PMOS-input ones (doc/comparators.md), and each comparator's tail
* bias output drives that comparator's own mirror: its diode and the gate of its tail, whose
* drain sits at its running voltage. tests/test_bias_sensors.py holds these to the comparators.
cpout pout 0 85f
ctvout tvout 0 85f
cnout nout 0 142f
cptat ptat 0 142f
xrefp biasn2 biasn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 mult=1 m=1
xtailp tail_n biasn2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=1 mult=1 m=1
xrefvt biasn3 biasn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 mult=1 m=1
xtailvt tail_n biasn3 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 nf=1 mult=1 m=1
xrefn biasp3 biasp3 vddio_chains vddio_chains sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 mult=1 m=1
xtailn tail_p biasp3 vddio_chains vddio_chains sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 mult=1 m=1
xreft biasp4 biasp4 vddio_chains vddio_chains sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 nf=1 mult=1 m=1
xtailt tail_p biasp4 vddio_chains vddio_chains sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2 nf=1 mult=1 m=1
vtailn tail_n 0 0.8
vtailp vddio_chains tail_p 0.7

* Trapezoidal steps at the default tolerance left a slow numerical drift of 3 % in the output
* currents while every node stood still, so the runs use gear at reltol 1e-4.
.option reltol=1e-4 abstol=1e-14 method=gear

.control
op
let bias_idle_na = -1e9*i(vbias)
let chains_idle_na = -1e9*i(vchains)
print bias_idle_na chains_idle_na
set vio = "$&v(vddio_chains)"

* 1. the calibration start. Steps of at most 5 ns read the worst settling move 1 % below 1 ns
* steps, and steps of 250 ns read it ten times too small.
tran 5n 3u
meas tran pout_v find v(pout) at=800n
meas tran nout_v find v(nout) at=800n
meas tran tvout_v find v(tvout) at=800n
meas tran ptat_compare find v(ptat) at=800n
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
let ptat_mv = 1000*abs(ptat_compare - ptat_end)
let settle_mv = pout_mv
let settle_mv = (nout_mv gt settle_mv)*nout_mv + (nout_mv le settle_mv)*settle_mv
let settle_mv = (tvout_mv gt settle_mv)*tvout_mv + (tvout_mv le settle_mv)*settle_mv
let settle_mv = (ptat_mv gt settle_mv)*ptat_mv + (ptat_mv le settle_mv)*settle_mv

print margin_v settle_mv
print pout_mv nout_mv tvout_mv ptat_mv

* 2. the slow ramp and the enable after a power-down. The reset stays released, so RSTB follows VDDIO.
* Each start's ratio reads the same within 2e-5 at reltol 1e-3 as with steps of 25 ns, and these
* two runs take about half the time that they take at reltol 1e-4.
option reltol=1e-3
alter @vbias[pwl] = [ 0 0 100u $vio 130u $vio ]
alter @vchains[pwl] = [ 0 0 100u $vio 130u $vio ]
alter @vrstb[pwl] = [ 0 0 100u $vio 130u $vio ]
alter @vrst[pwl] = [ 0 0 130u 0 ]
alter @vpd[pwl] = [ 0 0 105u 0 105.001u $vio 110u $vio 110.001u 0 ]
tran 250n 130u
meas tran slow_ramp find i(vbn1) at=102u
meas tran enable find i(vbn1) at=112u
meas tran half_us find i(vbn1) at=110.5u
meas tran one_us find i(vbn1) at=111u
meas tran settled find i(vbn1) at=130u
meas tran ptat_settled find v(ptat) at=130u
meas tran biasp_settled find i(vbp1) at=130u

let slow_ramp_ratio = slow_ramp/settled
let enable_ratio = enable/settled
let half_us_ratio = half_us/settled
let one_us_ratio = one_us/settled
let ptat_v = ptat_settled
let bias_ua = 1e6*settled
let biasp_ua = -1e6*biasp_settled
print ptat_v bias_ua biasp_ua
print slow_ramp_ratio enable_ratio half_us_ratio one_us_ratio
set slow_ramp_ratio = "$&slow_ramp_ratio"
set enable_ratio = "$&enable_ratio"

* 3. the fast ramp
alter @vbias[pwl] = [ 0 0 100n $vio 20u $vio ]
alter @vchains[pwl] = [ 0 0 100n $vio 20u $vio ]
alter @vrstb[pwl] = [ 0 0 100n $vio 20u $vio ]
alter @vpd[pwl] = [ 0 0 20u 0 ]
tran 250n 20u
meas tran fast_ramp find i(vbn1) at=2.1u
meas tran fast_settled find i(vbn1) at=20u
let fast_ramp_ratio = fast_ramp/fast_settled
print fast_ramp_ratio

* least of the three starts
let start_ratio = fast_ramp_ratio
let start_ratio = ($slow_ramp_ratio lt start_ratio)*$slow_ramp_ratio + ($slow_ramp_ratio ge start_ratio)*start_ratio
let start_ratio = ($enable_ratio lt start_ratio)*$enable_ratio + ($enable_ratio ge start_ratio)*start_ratio
print start_ratio
.endc

.end
