+ VIN VOUT G 
.SUBCKT cell
.ENDS
