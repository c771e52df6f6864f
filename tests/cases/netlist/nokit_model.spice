* m=2 on a device of the made-up kit nokit

.SUBCKT cell
+ d g s b 
* No parameters

xx
+ d g s b 
+ nokit__nfet_01v8
+ w='8' l='1' nf='4' m='2' 

.ENDS
