* stand-in for legs_pfet: leg n sources k_n x f_n x 100 uA from S into Dn, for the legs bench's own tests
.subckt legs_pfet s d1 d2 d3 g1 g2 g3 b
b1 s d1 i = 2*@F1@*100u
b2 s d2 i = 3*@F2@*100u
b3 s d3 i = 4*@F3@*100u
rg1 g1 0 1meg
rg2 g2 0 1meg
rg3 g3 0 1meg
rb b 0 1meg
.ends
.param vdd=3.3
