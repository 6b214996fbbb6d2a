* stand-in for pre_driver and out_stage, for the power_up bench's own tests: the pre-driver draws
* first uA from VDDIO until VDD starts to fall at 2.6 us and second uA after it, and holds every leg off
.subckt pre_driver vdd vddio vss dout pcode1 pcode2 pcode3 ncode1 ncode2 ncode3 enable_h
+ pga pgb pgc pg0 nga ngb ngc ng0
bdraw vddio vss i = 1e-6*(time < 2.6u ? first : second)

* legs off
bpga pga vss v = v(vddio, vss)
bpgb pgb vss v = v(vddio, vss)
bpgc pgc vss v = v(vddio, vss)
bpg0 pg0 vss v = v(vddio, vss)
bnga nga vss v = 0
bngb ngb vss v = 0
bngc ngc vss v = 0
bng0 ng0 vss v = 0
.ends

.subckt out_stage vddio vss pad pga pgb pgc pg0 nga ngb ngc ng0
rpad pad vss 1meg
.ends
