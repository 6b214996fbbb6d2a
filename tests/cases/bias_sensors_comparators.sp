* The four comparators themselves in place of the bias_sensors bench's stand-ins for their inputs
* and tail mirrors, with the clock stopped and each tap side at its taps' common mode.
xcp vdd vddio_chains 0 pout inn_p 0 biasn2 out_p cmp_n
xcvt vdd vddio_chains 0 tvout inn_vt 0 biasn3 out_vt cmp_n
xct vdd vddio_chains 0 ptat inn_t 0 biasp4 out_t cmp_p
xcn vdd vddio_chains 0 nout inn_n 0 biasp3 out_n cmp_p
vvdd vdd 0 {vdd}
vinp inn_p 0 {0.5787*vddio}
vinvt inn_vt 0 {0.7463*vddio}
vint inn_t 0 {0.2819*vddio}
vinn inn_n 0 {0.4787*vddio}
