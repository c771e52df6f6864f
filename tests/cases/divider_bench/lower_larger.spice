* stand-ins with the lower arm of each reference 1 % high
.subckt divider_w0p69_1to1 top mid bot b
rupper top mid 600k
rlower mid bot 606k
.ends
.subckt divider_w0p35_1to2 top mid bot b
rupper top mid 150k
rlower mid bot 303k
.ends
