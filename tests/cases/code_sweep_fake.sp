* stand-in for pre_driver and out_stage, for the code_sweep bench's own tests: each leg drives the pad
* with a constant current in mA (up_0, up_a ... down_c), and on each DOUT edge the side turning on moves
* delay_rise or delay_fall ns after DOUT, and gap_rise or gap_fall ns after the other side is off
.subckt pre_driver vdd vddio vss dout pcode1 pcode2 pcode3 ncode1 ncode2 ncode3 enable_h
+ pga pgb pgc pg0 nga ngb ngc ng0

* The gates are scaled copies of DOUT's delayed 0.2 ns edge. The bench reads the gap from the
* gate leaving 0.5 V of its on rail to the other gate leaving 0.5 V of its off rail, so the side
* turning off starts early by the part of the edge between those two points.
.param edge = 0.2n
.param lead = {edge*(vddio - 1)/vddio}

* Delayed copies of DOUT. At rel=0.1 each line sets a breakpoint where its delayed edge bends,
* which it never does at the default of 1, and the gate crossings would fall between 0.2 ns steps.
bin in vss v = v(dout, vss)
tpon in vss pon vss z0=50 td={delay_rise*1e-9} rel=0.1
tnoff in vss noff vss z0=50 td={(delay_rise - gap_rise)*1e-9 - lead} rel=0.1
tnon in vss non vss z0=50 td={delay_fall*1e-9} rel=0.1
tpoff in vss poff vss z0=50 td={(delay_fall - gap_fall)*1e-9 - lead} rel=0.1
rpon pon vss 50
rnoff noff vss 50
rnon non vss 50
rpoff poff vss 50

* DOUT's own level picks the copy for each side. Every copy is still at rest when DOUT crosses
* half of VDD, so the pick makes no step.
bpside pside vss v = v(dout, vss) > v(vdd, vss)/2 ? v(pon, vss)/v(vdd, vss) : v(poff, vss)/v(vdd, vss)
bnside nside vss v = v(dout, vss) > v(vdd, vss)/2 ? 1 - v(noff, vss)/v(vdd, vss) : 1 - v(non, vss)/v(vdd, vss)

* gates
bpga pga vss v = v(vddio, vss)*(1 - v(pcode1, vss)/v(vdd, vss)*v(pside, vss))
bpgb pgb vss v = v(vddio, vss)*(1 - v(pcode2, vss)/v(vdd, vss)*v(pside, vss))
bpgc pgc vss v = v(vddio, vss)*(1 - v(pcode3, vss)/v(vdd, vss)*v(pside, vss))
bpg0 pg0 vss v = v(vddio, vss)*(1 - v(pside, vss))
bnga nga vss v = v(vddio, vss)*v(ncode1, vss)/v(vdd, vss)*v(nside, vss)
bngb ngb vss v = v(vddio, vss)*v(ncode2, vss)/v(vdd, vss)*v(nside, vss)
bngc ngc vss v = v(vddio, vss)*v(ncode3, vss)/v(vdd, vss)*v(nside, vss)
bng0 ng0 vss v = v(vddio, vss)*v(nside, vss)
.ends

* Each leg's current is in proportion to its gate drive and falls to zero over the last 0.1 V to
* its rail, which leaves the 20-80 % swing at a constant current. The current reverses past the
* rail, because a 0.2 ns step overshoots the rail at the faster codes and the pad would stay there.
.subckt out_stage vddio vss pad pga pgb pgc pg0 nga ngb ngc ng0
bup vddio pad i = 1e-3*(up_a*v(vddio, pga) + up_b*v(vddio, pgb) + up_c*v(vddio, pgc) + up_0*v(vddio, pg0))
+ /v(vddio, vss)*min(1, v(vddio, pad)/0.1)
bdown pad vss i = 1e-3*(down_a*v(nga, vss) + down_b*v(ngb, vss) + down_c*v(ngc, vss) + down_0*v(ng0, vss))
+ /v(vddio, vss)*min(1, v(pad, vss)/0.1)
rpad pad vss 1g
.ends
