standin_cin: the input capacitance of each comparator at the common mode of its taps, clock low
vvddio vddio 0 {vddio}
vvdd vdd 0 1.8
vclk clk 0 0
ibp vddio bp 1u
ibvt vddio bvt 1u
ibt bt 0 1u
ibn bn 0 1u
xcp vdd vddio 0 inp_p inn_p clk bp op cmp_n
xcvt vdd vddio 0 inp_vt inn_vt clk bvt ovt cmp_n
xct vdd vddio 0 inp_t inn_t clk bt ot cmp_p
xcn vdd vddio 0 inp_n inn_n clk bn on cmp_p
vnp inn_p 0 {0.5787*vddio}
vnvt inn_vt 0 {0.7463*vddio}
vnt inn_t 0 {0.2819*vddio}
vnn inn_n 0 {0.4787*vddio}
* each input through a large resistor from its reading's value, driven by an AC current
rp inp_p sp 1g
vsp sp 0 {0.5787*vddio}
rvt inp_vt svt 1g
vsvt svt 0 {0.7463*vddio}
rt inp_t st 1g
vst st 0 {0.2819*vddio}
rn inp_n sn 1g
vsn sn 0 {0.4787*vddio}
ip 0 inp_p dc 0 ac 1
ivt 0 inp_vt dc 0 ac 1
it 0 inp_t dc 0 ac 1
in 0 inp_n dc 0 ac 1
.control
ac lin 1 1meg 1meg
let c_p = 1e15/(2*pi*1e6*mag(v(inp_p)))
let c_vt = 1e15/(2*pi*1e6*mag(v(inp_vt)))
let c_t = 1e15/(2*pi*1e6*mag(v(inp_t)))
let c_n = 1e15/(2*pi*1e6*mag(v(inp_n)))
print c_p c_vt c_t c_n
.endc
.end
