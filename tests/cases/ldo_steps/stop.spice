* stand-in of the LDO, an ideal 1.2 V source behind 1 ohm with a switch from
* VOUT to VSS whose control follows VOUT and crosses its threshold from
* stop_at. The switch then chatters, and the transient stops there with its
* step too small.
.subckt ldo VIN VSS VOUT VSNS VREF EN stop_at=70u
vsource source VSS 1.2
rsource source VOUT 1
bcontrol control VSS v = v(VOUT) + (time > {stop_at} ? 1 : 0)
sshort VOUT VSS control VSS chatter
.model chatter sw vt=1.75 vh=0 ron=1m roff=1g
.ends
