* stand-in of the LDO, an ideal source behind 20 ohm and 1 uH, which rings
* with the bench's 100 pF at 1e8 rad/s with a damping ratio of 0.1. The source
* holds VOUT at 1.2 V before each edge, as a slow loop would: it rises between
* 10 and 11 us to make up the 98 mV that 4.9 mA more drops across 20 ohm.
.subckt ldo VIN VSS VOUT VSNS VREF EN
vsource source VSS pwl(0 1.202 10u 1.202 11u 1.3)
rsource source inner 20
lsource inner VOUT 1u
.ends
