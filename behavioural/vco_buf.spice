* Behavioural ring buffer

.subckt vco_buf vdd18 vss vbcml in_p in_n out_p out_n
Bout_p out_p vss V = v(vdd18,vss) - 0.15 + 0.15*tanh(v(in_p,in_n)/0.06)
Bout_n out_n vss V = v(vdd18,vss) - 0.15 - 0.15*tanh(v(in_p,in_n)/0.06)
.ends vco_buf
