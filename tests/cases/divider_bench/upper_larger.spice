* stand-ins with the upper arm of each reference 1 % high
.subckt divider_w0p69_1to1 top mid bot b
rupper top mid 606k
rlower mid bot 600k
.ends
.subckt divider_w0p35_1to2 top mid bot b
rupper top mid 151.5k
rlower mid bot 300k
.ends
