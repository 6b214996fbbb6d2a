* stand-in for the comparators, the tap gate and the control up-shifter, for the offset benches' own tests
* Each comparator decides high when v(INP) - v(INN) is above offset_X mV (X is p, vt, t or n), with
* sense_X = -1 backwards, stuck_X = +1 or -1 always high or low, and no decision while the input is
* within dead_X mV of its offset. The P and VT comparators (cmp_n) are told apart by their common
* mode, 0.58 and 0.75 of VDDIO, and the temperature and N comparators (cmp_p) by theirs, 0.28 and 0.48.

* ngspice rejects the benches' nodeset lines when inner nodes of the real cells named there are
* missing, so the stand-ins carry them too.

* While CLK is high the latch gives OA - OB = +swing*VDDIO for a high decision and -swing*VDDIO for
* a low one, and an unresolved latch stays at its reset level (both outputs at VDDIO).
.subckt cmp_n vdd vddio vss inp inn clk bias out
bwhich is_vt vss v = v(inn, vss) > 0.66*v(vddio, vss) ? 1 : 0
bin d vss v = 1e3*v(inp, inn) - (v(is_vt, vss) > 0.5 ? {offset_vt} : {offset_p})
bdecide s vss v = v(is_vt, vss) > 0.5
+ ? (abs(v(d, vss)) < {dead_vt} ? 0 : ({stuck_vt} != 0 ? {stuck_vt} : {sense_vt}*sgn(v(d, vss))))
+ : (abs(v(d, vss)) < {dead_p} ? 0 : ({stuck_p} != 0 ? {stuck_p} : {sense_p}*sgn(v(d, vss))))
bclock e vss v = v(clk, vss) > v(vddio, vss)/2 ? 1 : 0
ba a vss v = v(vddio, vss)*(1 - {swing}*v(e, vss)*(v(s, vss) < -0.5 ? 1 : 0))
bb b vss v = v(vddio, vss)*(1 - {swing}*v(e, vss)*(v(s, vss) > 0.5 ? 1 : 0))
ra a oa 1k
ca oa vss 10f
rb b ob 1k
cb ob vss 10f
bout o vss v = v(ob, vss) < v(vddio, vss)/2 ? v(vdd, vss) : 0
rout o out 1k
rbias bias vss 500k
rtail tail vss 1meg
rdp dp vss 1meg
rdn dn vss 1meg
rlt lt vss 1meg
rxa xa vss 1meg
rxb xb vss 1meg
.ends

* The PMOS latch resets both outputs to VSS.
.subckt cmp_p vdd vddio vss inp inn clk bias out
bwhich is_n vss v = v(inn, vss) > 0.38*v(vddio, vss) ? 1 : 0
bin d vss v = 1e3*v(inp, inn) - (v(is_n, vss) > 0.5 ? {offset_n} : {offset_t})
bdecide s vss v = v(is_n, vss) > 0.5
+ ? (abs(v(d, vss)) < {dead_n} ? 0 : ({stuck_n} != 0 ? {stuck_n} : {sense_n}*sgn(v(d, vss))))
+ : (abs(v(d, vss)) < {dead_t} ? 0 : ({stuck_t} != 0 ? {stuck_t} : {sense_t}*sgn(v(d, vss))))
bclock e vss v = v(clk, vss) > v(vddio, vss)/2 ? 1 : 0
ba a vss v = {swing}*v(vddio, vss)*v(e, vss)*(v(s, vss) > 0.5 ? 1 : 0)
bb b vss v = {swing}*v(vddio, vss)*v(e, vss)*(v(s, vss) < -0.5 ? 1 : 0)
ra a oa 1k
ca oa vss 10f
rb b ob 1k
cb ob vss 10f
bout o vss v = v(oa, vss) > v(vddio, vss)/2 ? v(vdd, vss) : 0
rout o out 1k
rbias bias vddio 600k
bclockbar clkb vss v = v(vddio, vss)*(1 - v(e, vss))
rtail tail vss 1meg
rdp dp vss 1meg
rdn dn vss 1meg
rlt lt vss 1meg
rxa xa vss 1meg
rxb xb vss 1meg
.ends

.subckt tap_gate vddio vss sel selb upper lower out
sup upper out sel vss tap_switch
slow lower out selb vss tap_switch
.model tap_switch sw vt=1.0 vh=0.1 ron=1k roff=1e12
.ends

* OUT follows IN on VDDIO while ENABLE_H is high, and is low otherwise.
.subckt ctrl_shift vdd vddio vss in enable_h out outb
bon on vss v = (v(in, vss) > v(vdd, vss)/2 && v(enable_h, vss) > v(vddio, vss)/2) ? 1 : 0
bout o vss v = v(vddio, vss)*v(on, vss)
bbar ob vss v = v(vddio, vss)*(1 - v(on, vss))
rout o out 1k
rbar ob outb 1k
.ends
