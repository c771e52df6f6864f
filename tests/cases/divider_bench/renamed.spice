* the 1:1 stand-in under another cell name, so the bench finds no reference
.subckt divider_other top mid bot b
rupper top mid 600k
rlower mid bot 600k
.ends
.subckt divider_w0p35_1to2 top mid bot b
rupper top mid 150k
rlower mid bot 300k
.ends
