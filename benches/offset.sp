offset: input offset of the P, VT and temperature comparators, each bisected at the common mode of its own taps

* Tap fractions of VDDIO, as in REF_LADDER
.param f_vt_upper=0.7670 f_vt_lower=0.7257 f_p_upper=0.5898 f_p_lower=0.5677 f_t_upper=0.3198 f_t_lower=0.2440

* Stand-ins for the source impedances that each input sees in use, at tt, 27 C, 3.3 V
* (doc/comparators.md): the sensor side is the follower's or the PTAT string's output
* resistance and node capacitance, the tap side the ladder's resistance at the tap.
.param r_pout=54.0k c_pout=69.7f r_tvout=35.1k c_tvout=481f r_ptat=115.7k c_ptat=15.9f
.param r_vt_upper=8.94k r_vt_lower=9.95k r_p_upper=12.10k r_p_lower=12.27k r_t_upper=10.88k r_t_lower=9.22k

.csparam cm_p={(f_p_upper + f_p_lower)/2*vddio}
.csparam cm_vt={(f_vt_upper + f_vt_lower)/2*vddio}
.csparam cm_t={(f_t_upper + f_t_lower)/2*vddio}
.csparam half_vddio={vddio/2}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}

* Comparators and tap gates first, in the comparator bench's order, so that a sample draws the
* same mismatch for them in both decks.
xcp vdd vddio 0 inp_p inn_p clk bias_p out_p cmp_n
xcvt vdd vddio 0 inp_vt inn_vt clk bias_vt out_vt cmp_n
xct vdd vddio 0 inp_t inn_t clk bias_t out_t cmp_p
xgp vddio 0 sel selb tap_p_upper tap_p_lower inn_p tap_gate
xgvt vddio 0 sel selb tap_vt_upper tap_vt_lower inn_vt tap_gate
xgt vddio 0 sel selb tap_t_upper tap_t_lower inn_t tap_gate

* tails, at the bias generator's 1 uA
ibp vddio bias_p 1u
ibvt vddio bias_vt 1u
ibt bias_t 0 1u

* sensor side
vsp sp 0 {(f_p_upper + f_p_lower)/2*vddio}
rsp sp inp_p {r_pout}
csp inp_p 0 {c_pout}
vsvt svt 0 {(f_vt_upper + f_vt_lower)/2*vddio}
rsvt svt inp_vt {r_tvout}
csvt inp_vt 0 {c_tvout}
vst st 0 {(f_t_upper + f_t_lower)/2*vddio}
rst st inp_t {r_ptat}
cst inp_t 0 {c_ptat}

* tap side: the upper tap selected and held at the common mode
vsel sel 0 {vddio}
vselb selb 0 0
vtpu tpu 0 {(f_p_upper + f_p_lower)/2*vddio}
rtpu tpu tap_p_upper {r_p_upper}
vtpl tpl 0 {f_p_lower*vddio}
rtpl tpl tap_p_lower {r_p_lower}
vtvtu tvtu 0 {(f_vt_upper + f_vt_lower)/2*vddio}
rtvtu tvtu tap_vt_upper {r_vt_upper}
vtvtl tvtl 0 {f_vt_lower*vddio}
rtvtl tvtl tap_vt_lower {r_vt_lower}
vttu ttu 0 {(f_t_upper + f_t_lower)/2*vddio}
rttu ttu tap_t_upper {r_t_upper}
vttl ttl 0 {f_t_lower*vddio}
rttl ttl tap_t_lower {r_t_lower}

* The clock comes through its up-shifter, which also drives the N comparator's clock input, here a
* capacitor of its size. Each decision is one 20 MHz cycle: the reset phase is the operating
* point, the latch evaluates from the clock's rise at 1 ns and is read at 25 ns.
vclock clock 0 dc 0 pulse(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
venable enable_h 0 {vddio}
xclk vdd vddio 0 clock enable_h clk clkb ctrl_shift
cclk clk 0 5f

* The operating point needs no gmin stepping from these guesses, which saves a tenth of a second
* a decision.
.nodeset v(bias_p)=1.0 v(xcp.tail)=0.8 v(xcp.dp)={vddio-0.6} v(xcp.dn)={vddio-0.6} v(xcp.lt)={vddio-1.4}
.nodeset v(xcp.xa)={vddio} v(xcp.xb)={vddio} v(xcp.oa)={vddio} v(xcp.ob)={vddio}
.nodeset v(bias_vt)=1.0 v(xcvt.tail)=0.8 v(xcvt.dp)={vddio-0.6} v(xcvt.dn)={vddio-0.6} v(xcvt.lt)={vddio-1.4}
.nodeset v(xcvt.xa)={vddio} v(xcvt.xb)={vddio} v(xcvt.oa)={vddio} v(xcvt.ob)={vddio}
.nodeset v(bias_t)={vddio-1.2} v(xct.tail)={vddio-0.7} v(xct.dp)=0.7 v(xct.dn)=0.7 v(xct.lt)=1.4
.nodeset v(xct.xa)=0 v(xct.xb)=0 v(xct.oa)=0 v(xct.ob)=0 v(xct.clkb)={vddio}

.option reltol=1e-4

.control
set lo_p = -0.05
set hi_p = 0.05
set lo_vt = -0.05
set hi_vt = 0.05
set lo_t = -0.05
set hi_t = 0.05

* Decisions 0 and 1 are the bracket's ends, which must both resolve and in the expected sense. If
* one does not, the run stops on a measure that cannot succeed and that offset_mv rests on, so it
* fails with no figure. The rest bisect the bracket.
set step = 0
repeat 11
  if $step eq 0
    set x_p = $lo_p
    set x_vt = $lo_vt
    set x_t = $lo_t
  end
  if $step eq 1
    set x_p = $hi_p
    set x_vt = $hi_vt
    set x_t = $hi_t
  end
  if $step gt 1
    let x = ($lo_p + $hi_p)/2
    set x_p = "$&x"
    let x = ($lo_vt + $hi_vt)/2
    set x_vt = "$&x"
    let x = ($lo_t + $hi_t)/2
    set x_t = "$&x"
  end
  let v = $&cm_p + $x_p
  alter vsp dc = $&v
  let v = $&cm_vt + $x_vt
  alter vsvt dc = $&v
  let v = $&cm_t + $x_t
  alter vst dc = $&v

  tran 0.5n 25n 0 1n
  let d = v(xcp.oa) - v(xcp.ob)
  let d_p = d[length(d) - 1]
  let d = v(xcvt.oa) - v(xcvt.ob)
  let d_vt = d[length(d) - 1]
  let d = v(xct.oa) - v(xct.ob)
  let d_t = d[length(d) - 1]

  if $step eq 0
    if (d_p gt -$&half_vddio) or (d_vt gt -$&half_vddio) or (d_t gt -$&half_vddio)
      echo a comparator did not resolve low at -50 mV
      print d_p d_vt d_t
      meas tran bracket_low when v(clk)=1e3
      let offset_mv = bracket_low
      quit
    end
  end
  if $step eq 1
    if (d_p lt $&half_vddio) or (d_vt lt $&half_vddio) or (d_t lt $&half_vddio)
      echo a comparator did not resolve high at +50 mV
      print d_p d_vt d_t
      meas tran bracket_high when v(clk)=1e3
      let offset_mv = bracket_high
      quit
    end
  end
  if $step gt 1
    if d_p gt 0
      set hi_p = $x_p
    else
      set lo_p = $x_p
    end
    if d_vt gt 0
      set hi_vt = $x_vt
    else
      set lo_vt = $x_vt
    end
    if d_t gt 0
      set hi_t = $x_t
    else
      set lo_t = $x_t
    end
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

let offset_p_mv = 500*($lo_p + $hi_p)
let offset_vt_mv = 500*($lo_vt + $hi_vt)
let offset_t_mv = 500*($lo_t + $hi_t)

* largest magnitude, with its sign
let offset_mv = offset_p_mv
let offset_mv = (abs(offset_vt_mv) gt abs(offset_mv))*offset_vt_mv + (abs(offset_vt_mv) le abs(offset_mv))*offset_mv
let offset_mv = (abs(offset_t_mv) gt abs(offset_mv))*offset_t_mv + (abs(offset_t_mv) le abs(offset_mv))*offset_mv
print offset_mv offset_p_mv offset_vt_mv offset_t_mv
.endc

.end
