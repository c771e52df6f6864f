* two segments and a dummy, as vlsirtools writes them

.SUBCKT cell
+ VIN VOUT G 
* No parameters

xseg0
+ VOUT G VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='42' l='0.35' nf='6' m='1' 

xdummy0l
+ VIN VIN VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='7' l='0.35' nf='1' m='2' 

.ENDS
