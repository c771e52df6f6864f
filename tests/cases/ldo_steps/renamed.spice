* the switched stand-in under another cell name, so the deck finds no ldo
.subckt ldo_other VIN VSS VOUT VSNS VREF EN
vsource source VSS 1.201
rsource source VOUT 10
.ends
