* stand-in of the pass array with a piecewise-linear channel in the source-gate voltage
* (0.5 mS from 0.301 V, 1 mS from 0.4998 V, 10 mS from 0.5012 V). The 0.1 mA and 5 mA
* levels fall between 1 mV sweep points, and the sweep segments on either side of the
* 0.1 mA one have other slopes. The gate capacitance is 4 pF plus 10 pF for each volt
* of source-gate voltage.
.subckt pass_array_f7_n36_s6 s d g
cgate s g c = '4p + 10p * v(s, g)'
bchannel s d i = 0.5m * max(v(s, g) - 0.301, 0) + 0.5m * max(v(s, g) - 0.4998, 0) + 9m * max(v(s, g) - 0.5012, 0)
.ends
