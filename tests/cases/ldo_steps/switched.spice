* stand-in of the LDO, an ideal source behind r1 in the first window, r2 in
* the second, r3 in the third and r4 in the last. The source holds VOUT at
* 1.2 V before each edge, as a loop would: 0.2 to 0.3 us after an edge it
* makes up the drop of the new load, and 10 to 11 us after it moves with the
* resistance so that VOUT holds still. With the bench's 100 pF the time
* constants are 1 ns or less.
.subckt ldo VIN VSS VOUT VSNS VREF EN r1=10 r2=4 r3=6 r4=2
vsource source VSS pwl(0 {1.2 + 0.1m * r1} 5.2u {1.2 + 0.1m * r1} 5.3u {1.2 + 1m * r1}
+ 15u {1.2 + 1m * r1} 16u {1.2 + 1m * r2} 25.2u {1.2 + 1m * r2} 25.3u {1.2 + 0.1m * r2}
+ 35u {1.2 + 0.1m * r2} 36u {1.2 + 0.1m * r3} 45.2u {1.2 + 0.1m * r3} 45.3u {1.2 + 2.5m * r3}
+ 55u {1.2 + 2.5m * r3} 56u {1.2 + 2.5m * r4} 65.2u {1.2 + 2.5m * r4} 65.3u {1.2 + 0.1m * r4})
vresistance resistance VSS pwl(0 {r1} 15u {r1} 16u {r2} 35u {r2} 36u {r3} 55u {r3} 56u {r4})
bout VSS VOUT i = (v(source) - v(VOUT)) / v(resistance)
.ends
