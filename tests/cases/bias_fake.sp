* stand-in for bias_gen, for the bias bench's own tests: BIASN1 sources 4 uA, scaled by f_fast
* before 3 us, by f_slow from 101 us to 103 us and by f_enable from 111.5 us to 113 us
.subckt bias_gen vddio vss pd ptat biasp1 biasp2 biasn1
bn vddio biasn1 i = 4u*(1 + ({f_fast}-1)*u(3u-time) + ({f_slow}-1)*u(time-101u)*u(103u-time) + ({f_enable}-1)*u(time-111.5u)*u(113u-time))
bp biasp1 vss i = 1u
rp2 biasp2 vss 1meg
rt ptat vss 225k
bt vddio ptat i = 4u
rpd pd vss 1meg
.ends
