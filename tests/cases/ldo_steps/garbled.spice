* the ringing stand-in with a burst whose end names no parameter
.subckt ldo VIN VSS VOUT VSNS VREF EN
vsource source VSS 1.2
bring ring source v = 0.0065 * sin(2 * pi * 5meg * (time - {tmissing}))
rsource ring VOUT 1
.ends
