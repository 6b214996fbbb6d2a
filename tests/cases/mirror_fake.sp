* stand-in for mirror_bias: OUT sources iin x (1 + slope x (V(OUT) - balance)), for the mirror bench's own tests
.subckt mirror_bias vdd in cas out
rin vdd in 1.3meg
rcas vdd cas 1.7meg
rn2 vdd n2 1meg
bout vdd out i = 1u*(1 + @SLOPE@*(v(out) - @BALANCE@))
.ends
.param vdd=3.3
