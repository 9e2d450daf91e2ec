* Behavioural CMOS to CML converter

.subckt cmos2cml vdd12 vdd18 vss vbcml in out_p out_n hold
Bout_p out_p vss V = v(vdd18,vss) - 0.15 + 0.15*tanh((v(in,vss) - 0.5*v(vdd12,vss))/0.08)
Bout_n out_n vss V = v(vdd18,vss) - 0.15 - 0.15*tanh((v(in,vss) - 0.5*v(vdd12,vss))/0.08)
.ends cmos2cml
