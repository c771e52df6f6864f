* a .param line, which the reader does not follow

.param m=2

.SUBCKT cell
+ d g s b 
* No parameters

xx
+ d g s b 
+ sky130_fd_pr__nfet_01v8
+ w='8' l='1' nf='4' m='1' 

.ENDS
