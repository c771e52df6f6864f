* m=2 on a project subcircuit that takes the name of a kit device

.SUBCKT sky130_fd_pr__nfet_01v8
+ d g s b 
* No parameters

xx
+ d g s b 
+ sky130_fd_pr__nfet_01v8_lvt
+ w='8' l='1' nf='4' m='1' 

.ENDS

.SUBCKT Outer
+ d g s b 
* No parameters

xa
+ d g s b 
+ sky130_fd_pr__nfet_01v8
+ m='2' 

.ENDS
