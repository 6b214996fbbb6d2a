offset_n: input offset of the N comparator, bisected at the common mode of its own taps

* Tap fractions of VDDIO, as in REF_LADDER
.param f_n_upper=0.4868 f_n_lower=0.4707

* Stand-ins for the source impedances that each input sees in use, at tt, 27 C, 3.3 V
* (doc/comparators.md): the N follower's output resistance and node capacitance, and the
* ladder's resistance at each tap.
.param r_nout=1.0k c_nout=138f r_n_upper=12.49k r_n_lower=12.46k

.csparam cm_n={(f_n_upper + f_n_lower)/2*vddio}
.csparam half_vddio={vddio/2}

vvddio vddio 0 {vddio}
vvdd vdd 0 {vdd}

* The comparator and its tap gate first, so that a sample draws the same mismatch for them as in
* the comparator bench when that bench lists them first.
xcn vdd vddio 0 inp_n inn_n clk bias_n out_n cmp_p
xgn vddio 0 sel selb tap_n_upper tap_n_lower inn_n tap_gate

* tail, at the bias generator's 1 uA
ibn bias_n 0 1u

* sensor side
vsn sn 0 {(f_n_upper + f_n_lower)/2*vddio}
rsn sn inp_n {r_nout}
csn inp_n 0 {c_nout}

* tap side: the upper tap selected and held at the common mode
vsel sel 0 {vddio}
vselb selb 0 0
vtnu tnu 0 {(f_n_upper + f_n_lower)/2*vddio}
rtnu tnu tap_n_upper {r_n_upper}
vtnl tnl 0 {f_n_lower*vddio}
rtnl tnl tap_n_lower {r_n_lower}

* The clock comes through its up-shifter, which also drives the other three comparators' clock
* inputs, here a capacitor of their size. Each decision is one 20 MHz cycle: the reset phase is
* the operating point, the latch evaluates from the clock's rise at 1 ns and is read at 25 ns.
vclock clock 0 dc 0 pulse(0 {vdd} 1n 0.2n 0.2n 24.8n 50n)
venable enable_h 0 {vddio}
xclk vdd vddio 0 clock enable_h clk clkb ctrl_shift
cclk clk 0 15f

* The operating point needs no gmin stepping from these guesses.
.nodeset v(bias_n)={vddio-1.2} v(xcn.tail)={vddio-0.7} v(xcn.dp)=0.7 v(xcn.dn)=0.7 v(xcn.lt)=1.4
.nodeset v(xcn.xa)=0 v(xcn.xb)=0 v(xcn.oa)=0 v(xcn.ob)=0 v(xcn.clkb)={vddio}

.option reltol=1e-4

.control
set lo_n = -0.05
set hi_n = 0.05

* Decisions 0 and 1 are the bracket's ends, which must both resolve and in the expected sense. If
* one does not, the run stops on a measure that cannot succeed and that offset_mv rests on, so it
* fails with no figure. The rest bisect the bracket.
set step = 0
repeat 11
  if $step eq 0
    set x_n = $lo_n
  end
  if $step eq 1
    set x_n = $hi_n
  end
  if $step gt 1
    let x = ($lo_n + $hi_n)/2
    set x_n = "$&x"
  end
  let v = $&cm_n + $x_n
  alter vsn dc = $&v

  tran 0.5n 25n 0 1n
  let d = v(xcn.oa) - v(xcn.ob)
  let d_n = d[length(d) - 1]

  if $step eq 0
    if d_n gt -$&half_vddio
      echo the comparator did not resolve low at -50 mV
      print d_n
      meas tran bracket_low when v(clk)=1e3
      let offset_mv = bracket_low
      quit
    end
  end
  if $step eq 1
    if d_n lt $&half_vddio
      echo the comparator did not resolve high at +50 mV
      print d_n
      meas tran bracket_high when v(clk)=1e3
      let offset_mv = bracket_high
      quit
    end
  end
  if $step gt 1
    if d_n gt 0
      set hi_n = $x_n
    else
      set lo_n = $x_n
    end
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

let offset_mv = 500*($lo_n + $hi_n)
print offset_mv
.endc

.end
