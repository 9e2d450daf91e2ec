* Behavioural CML to CMOS converter

.subckt cml2cmos vdd18 vdd12 vss vbcml in_p in_n out en
Bout out vss V = 0.5*v(vdd12,vss)*(1 + tanh(v(in_p,in_n)/0.04))
.ends cml2cmos
