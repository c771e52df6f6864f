* stand-ins of both references with ideal resistors, arms exactly in their ratios
.subckt divider_w0p69_1to1 top mid bot b
rupper top mid 600k
rlower mid bot 600k
.ends
.subckt divider_w0p35_1to2 top mid bot b
rupper top mid 150k
rlower mid bot 300k
.ends
