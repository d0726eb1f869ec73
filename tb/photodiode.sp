* Bench photodiode
* Junction capacitance of 80 fF at zero bias, dark current of 30 fA at 27 C doubling every 10 K,
* and a photocurrent set by the voltage on light (1 V is 1 A).
.subckt photodiode pd vss light
djunction vss pd photodiode_junction
bdark pd vss i = 30f * pow(2, (temper - 27) / 10)
bphoto pd vss i = v(light)
.model photodiode_junction d (is=1e-30 cjo=80f vj=0.7 m=0.4)
.ends photodiode
