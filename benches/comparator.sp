comparator: the four comparators as used, on the chains, the bias generator and the ladder, through a select step

* Each transient starts from the operating point with the bias and ladder on, the resets released,
* the upper taps selected and the clock low. The comparators compare against their upper taps
* from 5 ns, the selects step to the lower taps as that clock falls at 30 ns, and after the settle
* cycle they compare against the lower taps from 105 ns. A source in series with each reading sets
* the comparator's input 2 mV above a tap, while the sensor node stays at its own value with its
* own impedance.
vvddio vddio 0 {vddio}
vcmp vddio_cmp 0 {vddio}
vvdd vdd 0 {vdd}

* Comparators and tap gates first, in the order of the offset bench, so that a sample draws the
* same mismatch for them in both decks.
xcp vdd vddio_cmp 0 inp_p inn_p clk biasn2 out_p cmp_n
xcvt vdd vddio_cmp 0 inp_vt inn_vt clk biasn3 out_vt cmp_n
xct vdd vddio_cmp 0 inp_t inn_t clk biasp4 out_t cmp_p
xgp vddio 0 sel selb p_upper p_lower inn_p tap_gate
xgvt vddio 0 sel selb vt_upper vt_lower inn_vt tap_gate
xgt vddio 0 sel selb t_upper t_lower inn_t tap_gate
xcn vdd vddio_cmp 0 inp_n inn_n clk biasp3 out_n cmp_p
xgn vddio 0 sel selb n_upper n_lower inn_n tap_gate

xbias vddio 0 pd ptat biasp1 biasp2 biasp3 biasp4 biasn1 biasn2 biasn3 bias_gen
xsp vddio 0 biasp1 rstb pout sensor_p
xsvt vddio 0 biasp2 rstb tvout sensor_vt
xsn vddio 0 biasn1 rst nout sensor_n
xladder vddio 0 pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower ref_ladder

vop pout inp_p 0
vovt tvout inp_vt 0
vot ptat inp_t 0
von nout inp_n 0

* Clock and select through their up-shifters; enables and resets stand still.
vclock clock 0 dc 0 pulse(0 {vdd} 5n 0.2n 0.2n 24.8n 100n)
vselect select 0 dc {vdd} pwl(0 {vdd} 30n {vdd} 30.2n 0)
venable enable_h 0 {vddio}
xclk vdd vddio 0 clock enable_h clk clkb ctrl_shift
xsel vdd vddio 0 select enable_h sel selb ctrl_shift
vpd pd 0 0
vrstb rstb 0 {vddio}
vrst rst 0 0

* each output drives a 1.8 V inverter of the logic
xlpp lp vdd out_p vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlpn lp 0 out_p 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlvp lvt vdd out_vt vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlvn lvt 0 out_vt 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xltp lt vdd out_t vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xltn lt 0 out_t 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xlnp ln vdd out_n vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xlnn ln 0 out_n 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

.option reltol=1e-4
.csparam vddio_value={vddio}

.control
* idle: the bias and the ladder off, the clock stopped
alter vpd dc = $&vddio_value
op
let idle_na = -1e9*i(vcmp)
print idle_na
alter vpd dc = 0

op
let settled_p = v(pout)
let settled_vt = v(tvout)
let settled_t = v(ptat)
let settled_n = v(nout)
let lower_p = v(p_lower)
let lower_vt = v(vt_lower)
let lower_t = v(t_lower)
let lower_n = v(n_lower)
let upper_p = v(p_upper)
let upper_vt = v(vt_upper)
let upper_t = v(t_upper)
let upper_n = v(n_upper)
set settled_p = "$&settled_p"
set settled_vt = "$&settled_vt"
set settled_t = "$&settled_t"
set settled_n = "$&settled_n"
set lower_p = "$&lower_p"
set lower_vt = "$&lower_vt"
set lower_t = "$&lower_t"
set lower_n = "$&lower_n"

* 1. the decision time, at the first compare with each input 2 mV above its upper tap
let shift = settled_p - upper_p - 2m
alter vop dc = $&shift
let shift = settled_vt - upper_vt - 2m
alter vovt dc = $&shift
let shift = settled_t - upper_t - 2m
alter vot dc = $&shift
let shift = settled_n - upper_n - 2m
alter von dc = $&shift
tran 0.2n 40n 0 1n
let half_io = v(vddio)[0]/2
let half_core = v(vdd)[0]/2
meas tran compare when v(clk)=half_io rise=1
meas tran decided_p when v(out_p)=half_core rise=1
meas tran decided_vt when v(out_vt)=half_core rise=1
meas tran decided_t when v(out_t)=half_core rise=1
meas tran decided_n when v(out_n)=half_core rise=1
let resolve_ns = 1e9*(decided_p - compare)
let next = 1e9*(decided_vt - compare)
let resolve_ns = (next gt resolve_ns)*next + (next le resolve_ns)*resolve_ns
let next = 1e9*(decided_t - compare)
let resolve_ns = (next gt resolve_ns)*next + (next le resolve_ns)*resolve_ns
let next = 1e9*(decided_n - compare)
let resolve_ns = (next gt resolve_ns)*next + (next le resolve_ns)*resolve_ns
set resolve_ns = "$&resolve_ns"
meas tran first_peak_p max v(out_p)
meas tran first_peak_vt max v(out_vt)
meas tran first_peak_t max v(out_t)
meas tran first_peak_n max v(out_n)
let out_peak_v = first_peak_p
let out_peak_v = (first_peak_vt gt out_peak_v)*first_peak_vt + (first_peak_vt le out_peak_v)*out_peak_v
let out_peak_v = (first_peak_t gt out_peak_v)*first_peak_t + (first_peak_t le out_peak_v)*out_peak_v
let out_peak_v = (first_peak_n gt out_peak_v)*first_peak_n + (first_peak_n le out_peak_v)*out_peak_v
set first_peak = "$&out_peak_v"

* 2. what the first compare and the select step leave on each input at the second compare, as its
* clock starts to rise, with each input 2 mV above its lower tap, where that decision is the close one
let shift = $settled_p - $lower_p - 2m
alter vop dc = $&shift
let shift = $settled_vt - $lower_vt - 2m
alter vovt dc = $&shift
let shift = $settled_t - $lower_t - 2m
alter vot dc = $&shift
let shift = $settled_n - $lower_n - 2m
alter von dc = $&shift
tran 0.2n 140n 0 1n
let tenth_io = v(vddio)[0]/10
meas tran at_p find v(pout) when v(clk)=tenth_io rise=2
meas tran at_vt find v(tvout) when v(clk)=tenth_io rise=2
meas tran at_t find v(ptat) when v(clk)=tenth_io rise=2
meas tran at_n find v(nout) when v(clk)=tenth_io rise=2
meas tran tap_p find v(inn_p) when v(clk)=tenth_io rise=2
meas tran tap_vt find v(inn_vt) when v(clk)=tenth_io rise=2
meas tran tap_t find v(inn_t) when v(clk)=tenth_io rise=2
meas tran tap_n find v(inn_n) when v(clk)=tenth_io rise=2
let kick_p_mv = 1000*(at_p - $settled_p)
let kick_vt_mv = 1000*(at_vt - $settled_vt)
let kick_t_mv = 1000*(at_t - $settled_t)
let kick_n_mv = 1000*(at_n - $settled_n)
let step_p_mv = 1000*(tap_p - $lower_p)
let step_vt_mv = 1000*(tap_vt - $lower_vt)
let step_t_mv = 1000*(tap_t - $lower_t)
let step_n_mv = 1000*(tap_n - $lower_n)
let kickback_mv = abs(kick_p_mv)
let next = abs(kick_vt_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(kick_t_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(kick_n_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(step_p_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(step_vt_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(step_t_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv
let next = abs(step_n_mv)
let kickback_mv = (next gt kickback_mv)*next + (next le kickback_mv)*kickback_mv

* the logic's inputs, in both transients, against VDD
meas tran out_peak_p max v(out_p)
meas tran out_peak_vt max v(out_vt)
meas tran out_peak_t max v(out_t)
meas tran out_peak_n max v(out_n)
let out_peak_v = out_peak_p
let out_peak_v = (out_peak_vt gt out_peak_v)*out_peak_vt + (out_peak_vt le out_peak_v)*out_peak_v
let out_peak_v = (out_peak_t gt out_peak_v)*out_peak_t + (out_peak_t le out_peak_v)*out_peak_v
let out_peak_v = (out_peak_n gt out_peak_v)*out_peak_n + (out_peak_n le out_peak_v)*out_peak_v
let out_peak_v = ($first_peak gt out_peak_v)*$first_peak + ($first_peak le out_peak_v)*out_peak_v

let resolve_ns = $resolve_ns
print resolve_ns kickback_mv out_peak_v
print kick_p_mv kick_vt_mv kick_t_mv kick_n_mv step_p_mv step_vt_mv step_t_mv step_n_mv
.endc

.end
