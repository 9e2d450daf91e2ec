* Behavioural CML 2/3 cell

.subckt div23_cml vdd18 vss vbcml p in_p in_n mod_in_p mod_in_n out_p out_n mod_out_p mod_out_n hold

* Sample the inputs
Bclock clock vss V = v(in_p,in_n)
Bmod_in mod_in vss V = v(mod_in_p,mod_in_n)
Aclock [clock] [dclock] from_cml
Amod_in [mod_in] [dmod_in] from_cml
Ap [p] [dp] from_cmos

* Count 0, 1 (and 2 when swallowing) per output cycle
* State 0 is neither a nor b. The modulus input is sampled on the edge
* that leaves state 0, and swallow extends the cycle through state 2.
Azero [da db] dzero gate_nor
Aswallow [dzero dp dmod_in] dswallow_next gate_and
Amod [dzero dmod_in] dmod_next gate_and
Aextend [da dswallow] db_next gate_and
Akeep dswallow dnot_swallow gate_inv
Ashort [da dnot_swallow] dshort gate_and
Aend [db dshort] dout_next gate_or
Astate_a dzero dclock NULL NULL da dna flop
Astate_b db_next dclock NULL NULL db dnb flop
Aswallow_flop dswallow_next dclock NULL NULL dswallow dns flop
Amod_flop dmod_next dclock NULL NULL dmod_out dnm flop
Aout_flop dout_next dclock NULL NULL dout dno flop

* Drive CML levels
Aout [dout dmod_out] [out mod_out] to_unit
Bout_p out_p vss V = v(vdd18,vss) - 0.3 + 0.3*v(out,vss)
Bout_n out_n vss V = v(vdd18,vss) - 0.3*v(out,vss)
Bmod_out_p mod_out_p vss V = v(vdd18,vss) - 0.3 + 0.3*v(mod_out,vss)
Bmod_out_n mod_out_n vss V = v(vdd18,vss) - 0.3*v(mod_out,vss)

.model from_cml adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)
.model from_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=30p t_fall=30p)
.model flop d_dff(clk_delay=15p set_delay=15p reset_delay=15p rise_delay=5p fall_delay=5p ic=0)
.model gate_and d_and(rise_delay=8p fall_delay=8p)
.model gate_or d_or(rise_delay=8p fall_delay=8p)
.model gate_nor d_nor(rise_delay=8p fall_delay=8p)
.model gate_inv d_inverter(rise_delay=5p fall_delay=5p)
.ends div23_cml
