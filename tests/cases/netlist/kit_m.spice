* m=2 on kit devices counts parallel devices

.SUBCKT cell
+ VIN VOUT G 
* No parameters

xseg0
+ VOUT G VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='20' l='0.35' nf='4' m='2' 

xdummy0l
+ VIN VIN VIN VIN 
+ sky130_fd_pr__pfet_01v8_lvt
+ w='5' l='0.35' nf='1' m='2' 

.ENDS
