* an unterminated quote before m

.SUBCKT cell
+ VIN VOUT G 
* No parameters

xseg0
+ VOUT G VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='20 l='0.35' nf='4' m='1' 

.ENDS
