code_sweep: 20-80 % slew of every code into 20 pF, with the codes forced and DOUT toggling

* Code k (0 to 7, leg a its lowest bit) is set on both PCODE and NCODE from k x 100 ns, while
* the pad is low. DOUT rises 10 ns later and falls at 60 ns, so each code gives one rise and one
* fall. DOUT and the code bits come from VDD-level sources behind 1 kOhm, about a small core gate.
vvdd vdd 0 {vdd}
vvddio vddio 0 {vddio}
venable enable 0 {vddio}
vdout dout_drive 0 pulse(0 {vdd} 10n 0.2n 0.2n 49.8n 100n)
rdout dout_drive dout 1k
vcode1 code1_drive 0 pulse(0 {vdd} 100n 0.2n 0.2n 99.8n 200n)
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 pulse(0 {vdd} 200n 0.2n 0.2n 199.8n 400n)
rcode2 code2_drive code2 1k
vcode3 code3_drive 0 pulse(0 {vdd} 400n 0.2n 0.2n 399.8n 800n)
rcode3 code3_drive code3 1k

xpre vdd vddio 0 dout code1 code2 code3 code1 code2 code3 enable pga pgb pgc pg0 nga ngb ngc ng0 pre_driver
xstage vddio 0 pad pga pgb pgc pg0 nga ngb ngc ng0 out_stage
cpad pad 0 20p

.control
* steps of at most 0.2 ns read every slew within 0.3 % of 0.1 ns steps, in two thirds of the time
tran 0.2n 800n
write code_sweep.raw

let vio = v(vddio)[0]
let low = 0.2*vio
let high = 0.8*vio
let half = 0.5*vio
let pon = vio - 0.5
let non = 0.5

* the gate of any pull-down leg that is highest, and of any pull-up leg that is lowest
let nmax = v(nga)
let nmax = (v(ngb) gt nmax)*v(ngb) + (v(ngb) le nmax)*nmax
let nmax = (v(ngc) gt nmax)*v(ngc) + (v(ngc) le nmax)*nmax
let nmax = (v(ng0) gt nmax)*v(ng0) + (v(ng0) le nmax)*nmax
let pmin = v(pga)
let pmin = (v(pgb) lt pmin)*v(pgb) + (v(pgb) ge pmin)*pmin
let pmin = (v(pgc) lt pmin)*v(pgc) + (v(pgc) ge pmin)*pmin
let pmin = (v(pg0) lt pmin)*v(pg0) + (v(pg0) ge pmin)*pmin

let logic_half = v(vdd)[0]/2

* every edge is read inside its own half period, so a code whose edge is late fails its measure
* instead of reading the next code's
let k = 0
while k < 8
  let rise_at = k*100e-9 + 5e-9
  let fall_at = k*100e-9 + 55e-9
  let rise_end = k*100e-9 + 55e-9
  let fall_end = k*100e-9 + 105e-9
  meas tran r20_$&k when v(pad)=$&low rise=1 from=$&rise_at to=$&rise_end
  meas tran r80_$&k when v(pad)=$&high rise=1 from=$&rise_at to=$&rise_end
  meas tran f80_$&k when v(pad)=$&high fall=1 from=$&fall_at to=$&fall_end
  meas tran f20_$&k when v(pad)=$&low fall=1 from=$&fall_at to=$&fall_end
  meas tran din_$&k when v(dout)=$&logic_half rise=1 from=$&rise_at to=$&rise_end
  meas tran dpad_$&k when v(pad)=$&half rise=1 from=$&rise_at to=$&rise_end
  meas tran fin_$&k when v(dout)=$&logic_half fall=1 from=$&fall_at to=$&fall_end
  meas tran fpad_$&k when v(pad)=$&half fall=1 from=$&fall_at to=$&fall_end
  * break-before-make: pull-downs off before a pull-up turns on, and the other way round
  meas tran noff_$&k when nmax=$&non fall=1 from=$&rise_at to=$&rise_end
  meas tran pon_$&k when pmin=$&pon fall=1 from=$&rise_at to=$&rise_end
  meas tran poff_$&k when pmin=$&pon rise=1 from=$&fall_at to=$&fall_end
  meas tran nfon_$&k when nmax=$&non rise=1 from=$&fall_at to=$&fall_end
  let k = k + 1
end

let k = 0
while k < 8
  let rise_slew_$&k = 0.6*vio/(r80_$&k - r20_$&k)/1e9
  let fall_slew_$&k = 0.6*vio/(f20_$&k - f80_$&k)/1e9
  let rise_delay_$&k = (dpad_$&k - din_$&k)*1e9
  let fall_delay_$&k = (fpad_$&k - fin_$&k)*1e9
  let rise_gap_$&k = (pon_$&k - noff_$&k)*1e9
  let fall_gap_$&k = (nfon_$&k - poff_$&k)*1e9
  print rise_slew_$&k fall_slew_$&k rise_delay_$&k fall_delay_$&k rise_gap_$&k fall_gap_$&k
  let k = k + 1
end

* slowest and fastest edge, longest delay and least gap over all codes; order 1 when every
* step of the code, which is the drive order of binary legs, makes both edges faster
let slew_slowest = rise_slew_0
let slew_fastest = rise_slew_0
let delay_ns = rise_delay_0
let bbm_gap_ns = rise_gap_0
let code_order = 1
let k = 0
while k < 8
  let slew_slowest = (rise_slew_$&k lt slew_slowest)*rise_slew_$&k + (rise_slew_$&k ge slew_slowest)*slew_slowest
  let slew_slowest = (fall_slew_$&k lt slew_slowest)*fall_slew_$&k + (fall_slew_$&k ge slew_slowest)*slew_slowest
  let slew_fastest = (rise_slew_$&k gt slew_fastest)*rise_slew_$&k + (rise_slew_$&k le slew_fastest)*slew_fastest
  let slew_fastest = (fall_slew_$&k gt slew_fastest)*fall_slew_$&k + (fall_slew_$&k le slew_fastest)*slew_fastest
  let delay_ns = (rise_delay_$&k gt delay_ns)*rise_delay_$&k + (rise_delay_$&k le delay_ns)*delay_ns
  let delay_ns = (fall_delay_$&k gt delay_ns)*fall_delay_$&k + (fall_delay_$&k le delay_ns)*delay_ns
  let bbm_gap_ns = (rise_gap_$&k lt bbm_gap_ns)*rise_gap_$&k + (rise_gap_$&k ge bbm_gap_ns)*bbm_gap_ns
  let bbm_gap_ns = (fall_gap_$&k lt bbm_gap_ns)*fall_gap_$&k + (fall_gap_$&k ge bbm_gap_ns)*bbm_gap_ns
  let k = k + 1
end
let k = 1
while k < 8
  let before = k - 1
  let code_order = code_order*(rise_slew_$&k gt rise_slew_$&before)*(fall_slew_$&k gt fall_slew_$&before)
  let k = k + 1
end
* P1b's share of the pull-up drive: code 2 is P1b with the base leg, code 0 the base leg alone
let p1b_share = rise_slew_2/rise_slew_0
print slew_slowest slew_fastest delay_ns bbm_gap_ns code_order p1b_share
.endc

.end
