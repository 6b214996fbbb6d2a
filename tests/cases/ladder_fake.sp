* stand-in for ref_ladder: each tap its fraction of VDDIO plus its own offset in mV, and IDLE nA from VDDIO with PD high, for the ladder bench's own tests
.subckt ref_ladder vddio vss pd vt_upper vt_lower p_upper p_lower n_upper n_lower t_upper t_lower
b1 vt_upper vss v = 0.7670*v(vddio, vss) + (@VT_UPPER@)*1e-3
b2 vt_lower vss v = 0.7257*v(vddio, vss) + (@VT_LOWER@)*1e-3
b3 p_upper vss v = 0.5898*v(vddio, vss) + (@P_UPPER@)*1e-3
b4 p_lower vss v = 0.5677*v(vddio, vss) + (@P_LOWER@)*1e-3
b5 n_upper vss v = 0.4868*v(vddio, vss) + (@N_UPPER@)*1e-3
b6 n_lower vss v = 0.4707*v(vddio, vss) + (@N_LOWER@)*1e-3
b7 t_upper vss v = 0.3198*v(vddio, vss) + (@T_UPPER@)*1e-3
b8 t_lower vss v = 0.2440*v(vddio, vss) + (@T_LOWER@)*1e-3
bstring vddio vss i = v(pd, vss) > v(vddio, vss)/2 ? (@IDLE@)*1e-9 : 16.5e-6
rpd pd vss 1meg
.ends
.param vddio=3.3
