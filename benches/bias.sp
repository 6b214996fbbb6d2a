bias: start-up of the bias generator after a fast and a slow VDDIO ramp and after a power-down, its PTAT voltage and currents

* The operating point takes each source's dc value: VDDIO up and PD high, where the cell's
* idle current is read. The transient takes the pwl values. XFAST's VDDIO ramps from 0 in 100 ns
* and XSLOW's in 100 us, with PD low. Both are powered down from 105 us to 110 us. Each start is
* read 2 us after it (2.1 us, 102 us and 112 us) against the value at 130 us.
vfast vddio_fast 0 dc {vddio} pwl(0 0 100n {vddio})
vslow vddio_slow 0 dc {vddio} pwl(0 0 100u {vddio})
vpd pd 0 dc {vddio} pwl(0 0 105u 0 105.01u {vddio} 110u {vddio} 110.01u 0)

* The PMOS-side outputs sink from a node held where a chain's PMOS reference sits, and the
* NMOS-side output sources into a node held where an NMOS reference sits.
vpf biasp_fast 0 {vddio-1.2}
vp2f bp2_fast 0 {vddio-1.2}
vnf biasn_fast 0 1.0
vps biasp_slow 0 {vddio-1.2}
vp2s bp2_slow 0 {vddio-1.2}
vns biasn_slow 0 1.0

xfast vddio_fast 0 pd ptat_fast biasp_fast bp2_fast biasn_fast bias_gen
xslow vddio_slow 0 pd ptat_slow biasp_slow bp2_slow biasn_slow bias_gen

* Trapezoidal steps at the default tolerance left a slow numerical drift of 3 % in the output
* currents while every node stood still, so the run uses gear at reltol 1e-4.
.option reltol=1e-4 abstol=1e-14 method=gear

.control
op
let idle_na = -1e9*i(vfast)
print idle_na

tran 250n 130u
meas tran fast_ramp find i(vnf) at=2.1u
meas tran slow_ramp find i(vns) at=102u
meas tran fast_enable find i(vnf) at=112u
meas tran slow_enable find i(vns) at=112u
meas tran fast_half find i(vnf) at=110.5u
meas tran fast_one find i(vnf) at=111u
meas tran fast_settled find i(vnf) at=130u
meas tran slow_settled find i(vns) at=130u
meas tran ptat_settled find v(ptat_fast) at=130u
meas tran biasp_settled find i(vpf) at=130u

let fast_ramp_ratio = fast_ramp/fast_settled
let slow_ramp_ratio = slow_ramp/slow_settled
let fast_enable_ratio = fast_enable/fast_settled
let slow_enable_ratio = slow_enable/slow_settled
let half_us_ratio = fast_half/fast_settled
let one_us_ratio = fast_one/fast_settled

* least of the four starts
let start_ratio = fast_ramp_ratio
let start_ratio = (slow_ramp_ratio lt start_ratio)*slow_ramp_ratio + (slow_ramp_ratio ge start_ratio)*start_ratio
let start_ratio = (fast_enable_ratio lt start_ratio)*fast_enable_ratio + (fast_enable_ratio ge start_ratio)*start_ratio
let start_ratio = (slow_enable_ratio lt start_ratio)*slow_enable_ratio + (slow_enable_ratio ge start_ratio)*start_ratio

let ptat_v = ptat_settled
let bias_ua = 1e6*fast_settled
let biasp_ua = -1e6*biasp_settled
print start_ratio ptat_v bias_ua
print fast_ramp_ratio slow_ramp_ratio fast_enable_ratio slow_enable_ratio biasp_ua
print half_us_ratio one_us_ratio
.endc

.end
