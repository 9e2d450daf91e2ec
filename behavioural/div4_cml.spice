* Behavioural CML divide-by-4

.subckt div4_cml vdd18 vss vbcml en in_p in_n out_p out_n

* Sample the inputs
Bclock clock vss V = v(in_p,in_n)
Aclock [clock] [dclock] from_cml
Aenable [en] [denable] from_cmos
Adisable denable ddisable gate_inv

* Toggle twice
Afirst dnfirst dclock NULL ddisable dfirst dnfirst flop
Asecond dnsecond dnfirst NULL ddisable dsecond dnsecond flop

* Drive CML levels
Aout [dsecond] [q] to_unit
Bout_p out_p vss V = v(vdd18,vss) - 0.3 + 0.3*v(q,vss)
Bout_n out_n vss V = v(vdd18,vss) - 0.3*v(q,vss)

.model from_cml adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model from_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p ic=0)
.model gate_inv d_inverter(rise_delay=5p fall_delay=5p)
.ends div4_cml
