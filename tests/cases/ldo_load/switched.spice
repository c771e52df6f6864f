* stand-in of the LDO, an ideal source behind rfirst until 15 us and behind
* rsecond after 16 us. The source holds VOUT at 1.2 V before each edge, as a
* slow loop would: it rises between 10 and 11 us to make up rfirst's drop at
* 5 mA, and moves between 15 and 16 us so that VOUT at 5 mA holds still while
* the resistance changes. With the bench's 100 pF the time constants are 1 ns
* or less.
.subckt ldo VIN VSS VOUT VSNS VREF EN rfirst=10 rsecond=4
vsource source VSS pwl(0 {1.2 + 0.1m * rfirst} 10u {1.2 + 0.1m * rfirst} 11u {1.2 + 5m * rfirst}
+ 15u {1.2 + 5m * rfirst} 16u {1.2 + 5m * rsecond})
vresistance resistance VSS pwl(0 {rfirst} 15u {rfirst} 16u {rsecond})
bout VSS VOUT i = (v(source) - v(VOUT)) / v(resistance)
.ends
