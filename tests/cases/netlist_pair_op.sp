* pair_cmp operating point from both netlist backends
@MODELS@
.include pair_hdl21.spice
.include pair_jinja2.spice

vdd vdd 0 3.3
vcm cm 0 1.5

* hdl21 netlist
xhdl21 cm cm dph dnh tailh 0 pair_hdl21
itailh tailh 0 200u
vsenseph vdd sph 0
rph sph dph 5k
vsensenh vdd snh 0
rnh snh dnh 5k

* jinja2 netlist
xjinja2 cm cm dpj dnj tailj 0 pair_jinja2
itailj tailj 0 200u
vsensepj vdd spj 0
rpj spj dpj 5k
vsensenj vdd snj 0
rnj snj dnj 5k

.control
op
print i(vsenseph) i(vsensenh) i(vsensepj) i(vsensenj)
.endc
.end
