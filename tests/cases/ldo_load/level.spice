* stand-in of the LDO, an ideal source behind 1 ohm that holds VOUT at first
* with 0.1 mA and at second with 5 mA; the source moves between 15 and 16 us
.subckt ldo VIN VSS VOUT VSNS VREF EN first=1.2 second=1.2
vsource source VSS pwl(0 {first + 0.1m} 15u {first + 0.1m} 16u {second + 5m})
rsource source VOUT 1
.ends
