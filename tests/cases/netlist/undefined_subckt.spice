* an instance of a subcircuit that the netlist does not define

.SUBCKT Outer
+ d g s b 
* No parameters

xa
+ d g s b 
+ Inner
* No parameters


.ENDS
