offset_as_used: the four comparators as used, set about their lower taps for the stand-in test

* The circuit of the comparator bench, card for card and in its order, so that a sample draws the
* same mismatch for the comparators and tap gates as the offset benches. The control block reads
* each tap and reading with the lower taps selected, and each preamplifier's outputs with its input
* 1 mV below and above its lower tap. The test then drives the transients through a pipe.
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
.csparam vdd_value={vdd}

.control
set numdgt = 12

* lower taps selected
alter vselect dc = 0
op
let lower_p = v(p_lower)
let lower_vt = v(vt_lower)
let lower_t = v(t_lower)
let lower_n = v(n_lower)
let upper_p = v(p_upper)
let upper_vt = v(vt_upper)
let upper_t = v(t_upper)
let upper_n = v(n_upper)
let settled_p = v(pout)
let settled_vt = v(tvout)
let settled_t = v(ptat)
let settled_n = v(nout)
print lower_p lower_vt lower_t lower_n upper_p upper_vt upper_t upper_n
print settled_p settled_vt settled_t settled_n

* Each series source is the reading less the input, so these are small and keep their digits as
* strings.
let shift = settled_p - lower_p
set shift_p = "$&shift"
let shift = settled_vt - lower_vt
set shift_vt = "$&shift"
let shift = settled_t - lower_t
set shift_t = "$&shift"
let shift = settled_n - lower_n
set shift_n = "$&shift"

* preamplifiers at -1 mV
let shift = $shift_p + 1m
alter vop dc = $&shift
let shift = $shift_vt + 1m
alter vovt dc = $&shift
let shift = $shift_t + 1m
alter vot dc = $&shift
let shift = $shift_n + 1m
alter von dc = $&shift
op
let preamp_minus_p = v(xcp.dp) - v(xcp.dn)
let preamp_minus_vt = v(xcvt.dp) - v(xcvt.dn)
let preamp_minus_t = v(xct.dp) - v(xct.dn)
let preamp_minus_n = v(xcn.dp) - v(xcn.dn)
print preamp_minus_p preamp_minus_vt preamp_minus_t preamp_minus_n

* and at +1 mV
let shift = $shift_p - 1m
alter vop dc = $&shift
let shift = $shift_vt - 1m
alter vovt dc = $&shift
let shift = $shift_t - 1m
alter vot dc = $&shift
let shift = $shift_n - 1m
alter von dc = $&shift
op
let preamp_plus_p = v(xcp.dp) - v(xcp.dn)
let preamp_plus_vt = v(xcvt.dp) - v(xcvt.dn)
let preamp_plus_t = v(xct.dp) - v(xct.dn)
let preamp_plus_n = v(xcn.dp) - v(xcn.dn)
print preamp_plus_p preamp_plus_vt preamp_plus_t preamp_plus_n

* The transients start from the upper taps, as in the comparator bench.
alter vselect dc = $&vdd_value
destroy all
.endc

.end
