* m=2 on an instance of a project subcircuit

.SUBCKT Inner
+ d g s b 
* No parameters

xx
+ d g s b 
+ sky130_fd_pr__nfet_01v8
+ w='8' l='1' nf='4' m='1' 

.ENDS

.SUBCKT Outer
+ d g s b 
* No parameters

xa
+ d g s b 
+ Inner
+ m='2' 

.ENDS
