.SUBCKT cell
+ VIN VOUT G 
.param scale=1
xseg0
+ VOUT G VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='42' l='0.35' nf='6' m='1' 
.ENDS
