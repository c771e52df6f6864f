.SUBCKT cell
+ VIN VOUT G 
xseg0
+ w='42' l='0.35' nf='6' m='1' 
.ENDS
