comparator_resolve: one decision at 2 mV of overdrive, and the latch held at its regeneration point

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}
xdut vdd vddio 0 inp inn clk bias out @CELL@

* the bias generator's 1 uA, into BIAS of an NMOS tail's diode and out of a PMOS one's
ib 0 bias {bias_into}

vinn inn 0 {common_mode*vddio}
vinp inp inn 2m
vclk clk 0 dc 0 pulse(0 {vddio} 1n 0.1n 0.1n 10n 20n)

.csparam vddio_value={vddio}
.csparam half_vddio={vddio/2}
.csparam reset_level={reset_level}
.option reltol=1e-4

.control
* With the clock high and the inputs equal, the operating point is the latch's balanced,
* unstable state, OA = OB, which is where it regenerates from.
alter vinp dc = 0
alter vclk dc = $&vddio_value
op
let balance_mv = 1000*abs(v(xdut.oa) - v(xdut.ob))
@PROBES@
print balance_mv gm_n_us gm_p_us c_ff vt_other
set vt_other = "$&vt_other"

* reset, with the preamplifier's output at 2 mV
alter vinp dc = 2m
alter vclk dc = 0
op
let preamp_mv = 1000*abs(v(xdut.dp) - v(xdut.dn))
print preamp_mv

* decision
tran 1p 6n 0 2p
let spread = abs(v(xdut.oa) - v(xdut.ob))
let lift = abs((v(xdut.oa) + v(xdut.ob))/2 - $&reset_level)
meas tran clocked when v(clk)=$&half_vddio rise=1
meas tran apart when spread=$&half_vddio rise=1
meas tran started when lift=$vt_other rise=1
meas tran started_spread find spread at=started
meas tran spread_30m when spread=0.03 rise=1
meas tran spread_300m when spread=0.3 rise=1
let resolve_ns = 1e9*(apart - clocked)
let start_ns = 1e9*(started - clocked)
let start_mv = 1000*started_spread
let growth_tau_ns = 1e9*(spread_300m - spread_30m)/ln(10)
print resolve_ns start_ns start_mv growth_tau_ns
.endc

.end
