* a subcircuit that holds no instance

.SUBCKT cell
+ d g s b 
* No parameters

.ENDS
