* stand-in of the LDO, an ideal 1.2 V source behind 1 ohm with two bursts of
* 5 MHz ringing in series, the first from first_from to first_to with
* first_mv peak to peak and the second from second_from to second_to with
* second_mv. Each burst must last whole periods (multiples of 0.2 us), so
* that it starts and ends at zero.
.subckt ldo VIN VSS VOUT VSNS VREF EN first_from=23u first_to=25u first_mv=13
+ second_from=83u second_to=85u second_mv=11
vsource source VSS 1.2
bring ring source v = {first_mv / 2000} * sin(2 * pi * 5meg * (time - {first_from}))
+ * (time > {first_from}) * (time < {first_to})
+ + {second_mv / 2000} * sin(2 * pi * 5meg * (time - {second_from}))
+ * (time > {second_from}) * (time < {second_to})
rsource ring VOUT 1
.ends
