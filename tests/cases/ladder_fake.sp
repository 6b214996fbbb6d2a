* stand-in for ref_ladder: each tap its fraction of VDDIO (the test fills in REF_LADDER's) plus its own offset in mV, a switch of SWITCH ohm from VDDIO to the inner node top over STRING ohm to VSS, and IDLE nA from VDDIO with PD high, for the ladder bench's own tests
.subckt ref_ladder vddio vss pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower
b1 vt_upper vss v = @F_VT_UPPER@*v(vddio, vss) + (@VT_UPPER@)*1e-3
b2 vt_lower vss v = @F_VT_LOWER@*v(vddio, vss) + (@VT_LOWER@)*1e-3
b3 p_upper vss v = @F_P_UPPER@*v(vddio, vss) + (@P_UPPER@)*1e-3
b4 p_lower vss v = @F_P_LOWER@*v(vddio, vss) + (@P_LOWER@)*1e-3
b5 n_upper vss v = @F_N_UPPER@*v(vddio, vss) + (@N_UPPER@)*1e-3
b6 n_lower vss v = @F_N_LOWER@*v(vddio, vss) + (@N_LOWER@)*1e-3
b7 t_upper vss v = @F_T_UPPER@*v(vddio, vss) + (@T_UPPER@)*1e-3
b8 t_lower vss v = @F_T_LOWER@*v(vddio, vss) + (@T_LOWER@)*1e-3
bswitch vddio top i = v(pd, vss) > v(vddio, vss)/2 ? (@IDLE@)*1e-9 : v(vddio, top)/(@SWITCH@)
rstring top vss @STRING@
rpd pd vss 1meg
.ends
.param vddio=3.3
