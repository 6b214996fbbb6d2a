* cells of the stress scan's tests
.subckt stress_one vddio vss
* drawn as the netlister writes it
xm1
+ vss vddio vddio vddio
+ sky130_fd_pr__pfet_01v8
+ w='1' l='0.15' nf='1' ad='int((nf+1)/2) * w/nf * 0.29' as = 'int((nf+2)/2) * w/nf * 0.29' m='1'
.ends

.subckt stress_pulse p steady
xhalf p stress_half
xsteady steady 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends

.subckt stress_half p
r1 p mid 1k
r2 mid 0 1k
xm1 mid 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
