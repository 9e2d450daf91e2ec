* Behavioural ripple counter

.subckt counter_tspc vdd12 vss clk gate clear count0 count1 count2 count3 count4 count5
+ count6 count7

* Sample the inputs
Ainputs [clk gate clear] [dclk dgate dclear] from_cmos
Agated [dclk dgate] dcount_clk gate_and

* Ripple through eight toggles
Abit0 dn0 dcount_clk NULL dclear d0 dn0 flop
Abit1 dn1 dn0 NULL dclear d1 dn1 flop
Abit2 dn2 dn1 NULL dclear d2 dn2 flop
Abit3 dn3 dn2 NULL dclear d3 dn3 flop
Abit4 dn4 dn3 NULL dclear d4 dn4 flop
Abit5 dn5 dn4 NULL dclear d5 dn5 flop
Abit6 dn6 dn5 NULL dclear d6 dn6 flop
Abit7 dn7 dn6 NULL dclear d7 dn7 flop

* Drive logic levels
Aout [d0 d1 d2 d3 d4 d5 d6 d7] [u0 u1 u2 u3 u4 u5 u6 u7] to_unit
Bcount0 count0 vss V = v(vdd12,vss)*v(u0,vss)
Bcount1 count1 vss V = v(vdd12,vss)*v(u1,vss)
Bcount2 count2 vss V = v(vdd12,vss)*v(u2,vss)
Bcount3 count3 vss V = v(vdd12,vss)*v(u3,vss)
Bcount4 count4 vss V = v(vdd12,vss)*v(u4,vss)
Bcount5 count5 vss V = v(vdd12,vss)*v(u5,vss)
Bcount6 count6 vss V = v(vdd12,vss)*v(u6,vss)
Bcount7 count7 vss V = v(vdd12,vss)*v(u7,vss)

.model from_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=0)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.ends counter_tspc
