* stand-in of the LDO, an ideal source behind 1 ohm that brings VOUT to first
* 0.5 us before the edge at 5 us, to second 0.5 us before 25 us, to third
* 0.5 us before 45 us and to fourth 0.5 us before 65 us. Each move takes
* 0.1 us, so a level read a microsecond before its edge finds another value.
.subckt ldo VIN VSS VOUT VSNS VREF EN first=1.2 second=1.2 third=1.2 fourth=1.2
vsource source VSS pwl(0 1.2001 4.5u 1.2001 4.6u {first + 0.1m}
+ 24.5u {first + 0.1m} 24.6u {second + 1m} 44.5u {second + 1m} 44.6u {third + 0.1m}
+ 64.5u {third + 0.1m} 64.6u {fourth + 2.5m})
rsource source VOUT 1
.ends
