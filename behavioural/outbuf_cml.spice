* Behavioural output buffer

.subckt outbuf_cml vdd18 vss vbcml in_p in_n clk_p clk_n
Bclk_p clk_p vss V = v(vdd18,vss) - 0.15 + 0.15*tanh(v(in_p,in_n)/0.06)
Bclk_n clk_n vss V = v(vdd18,vss) - 0.15 - 0.15*tanh(v(in_p,in_n)/0.06)
.ends outbuf_cml
