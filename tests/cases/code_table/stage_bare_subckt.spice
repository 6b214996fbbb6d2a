* Test case for tests/test_code_table.py: a bare .subckt line ahead of the stage, which the reader skips
.subckt
.subckt out_stage VDDIO VSS PAD PGa PGb PGc PG0 NGa NGb NGc NG0
x0
+ PAD PGa VDDIO VDDIO
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='4' l='0.5' mult='2' m='1'
x1
+ PAD PGb VDDIO VDDIO
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='8' l='0.5' mult='2' m='1'
x2
+ PAD PGc VDDIO VDDIO
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='16' l='0.5' mult='2' m='1'
x3
+ PAD PG0 VDDIO VDDIO
+ sky130_fd_pr__pfet_g5v0d10v5
+ w='16' l='0.5' mult='2' m='1'
x4
+ PAD NGa VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='2' l='0.5' mult='2' m='1'
x5
+ PAD NGb VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='4' l='0.5' mult='2' m='1'
x6
+ PAD NGc VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='8' l='0.5' mult='2' m='1'
x7
+ PAD NG0 VSS VSS
+ sky130_fd_pr__nfet_g5v0d10v5
+ w='8' l='0.5' mult='2' m='1'
xdummy8 VDDIO VDDIO VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w='4' l='0.5'

.ends

