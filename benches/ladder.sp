ladder: reference ladder taps against their fractions of VDDIO and the switch's shift of them with the switch on, and its idle current with it off

.param f_vt_upper=0.7670 f_vt_lower=0.7257 f_p_upper=0.5898 f_p_lower=0.5677
.param f_n_upper=0.4868 f_n_lower=0.4707 f_t_upper=0.3198 f_t_lower=0.2440
.csparam f_vt_upper={f_vt_upper}
.csparam f_vt_lower={f_vt_lower}
.csparam f_p_upper={f_p_upper}
.csparam f_p_lower={f_p_lower}
.csparam f_n_upper={f_n_upper}
.csparam f_n_lower={f_n_lower}
.csparam f_t_upper={f_t_upper}
.csparam f_t_lower={f_t_lower}

* the switch's on-resistance that the cell takes out of its top segment
.param switch_ohm=8.9
.csparam switch_ohm={switch_ohm}

* supply, and PD low for the switch on
vvddio vddio 0 {vddio}
vpd pd 0 0

xdut vddio 0 pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower ref_ladder

.option reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
op
let vt_upper_error_mv = 1000*(v(vt_upper) - f_vt_upper*v(vddio))
let vt_lower_error_mv = 1000*(v(vt_lower) - f_vt_lower*v(vddio))
let p_upper_error_mv = 1000*(v(p_upper) - f_p_upper*v(vddio))
let p_lower_error_mv = 1000*(v(p_lower) - f_p_lower*v(vddio))
let n_upper_error_mv = 1000*(v(n_upper) - f_n_upper*v(vddio))
let n_lower_error_mv = 1000*(v(n_lower) - f_n_lower*v(vddio))
let t_upper_error_mv = 1000*(v(t_upper) - f_t_upper*v(vddio))
let t_lower_error_mv = 1000*(v(t_lower) - f_t_lower*v(vddio))
let string_ua = -1e6*i(vvddio)

* switch's shift of the taps
* The string is held as it is and the switch replaced by its nominal resistance. Every tap then moves
* by the same fraction of its voltage, so the top tap moves most.
let string_a = -i(vvddio)
let switch_v = v(vddio) - v(xdut.top)
let nominal_v = switch_ohm*string_a
let switch_ohms = switch_v/string_a
let switch_mv = 1000*v(vt_upper)*(nominal_v - switch_v)/(v(xdut.top) + nominal_v)

* largest magnitude, with its sign
let worst = vt_upper_error_mv
let worst = (abs(vt_lower_error_mv) gt abs(worst))*vt_lower_error_mv + (abs(vt_lower_error_mv) le abs(worst))*worst
let worst = (abs(p_upper_error_mv) gt abs(worst))*p_upper_error_mv + (abs(p_upper_error_mv) le abs(worst))*worst
let worst = (abs(p_lower_error_mv) gt abs(worst))*p_lower_error_mv + (abs(p_lower_error_mv) le abs(worst))*worst
let worst = (abs(n_upper_error_mv) gt abs(worst))*n_upper_error_mv + (abs(n_upper_error_mv) le abs(worst))*worst
let worst = (abs(n_lower_error_mv) gt abs(worst))*n_lower_error_mv + (abs(n_lower_error_mv) le abs(worst))*worst
let worst = (abs(t_upper_error_mv) gt abs(worst))*t_upper_error_mv + (abs(t_upper_error_mv) le abs(worst))*worst
let worst = (abs(t_lower_error_mv) gt abs(worst))*t_lower_error_mv + (abs(t_lower_error_mv) le abs(worst))*worst
let tap_error_mv = worst
print tap_error_mv
print vt_upper_error_mv vt_lower_error_mv p_upper_error_mv p_lower_error_mv
print n_upper_error_mv n_lower_error_mv t_upper_error_mv t_lower_error_mv
print string_ua
print switch_mv switch_ohms

* PD to VDDIO for the switch off
let supply = v(vddio)
alter vpd dc = $&supply
op
let idle_na = -1e9*i(vvddio)
print idle_na
.endc

.end
