* Behavioural phase-frequency detector

.subckt pfd vdd12 vss ref_in fb hold up dn up_late dn_late
+ reset_delay=150p window=50p

* Sample the inputs
Ainputs [ref_in fb hold] [dref dfb dhold] from_cmos
Aone done one

* Compare the edges
Aup done dref NULL dreset dup dnup flop
Adn done dfb NULL dreset ddn dndn flop

* Reset after both are up
* Only the rising edge of the reset is delayed, so that the flops are
* released soon after they clear.
Aboth [dup ddn] dboth reset_and
Areset [dboth dhold] dreset gate_or

* Flag edges beyond the window
* Near lock both outputs are high for the reset delay, so a lone UP or DN
* is sampled, not UP or DN itself. The sampling clock is delayed by the
* window plus the 40 ps from an input edge to the lone signal.
Anot_up dup dnot_up gate_inv
Anot_dn ddn dnot_dn gate_inv
Aup_alone [dup dnot_dn] dup_alone gate_and
Adn_alone [ddn dnot_up] ddn_alone gate_and
Aref_late dref dref_late window_buffer
Afb_late dfb dfb_late window_buffer
Aup_late dup_alone dref_late NULL dhold dup_late dnul flop
Adn_late ddn_alone dfb_late NULL dhold ddn_late dndl flop

* Drive logic levels
Aout [dup ddn dup_late ddn_late] [unit_up unit_dn unit_up_late unit_dn_late] to_unit
Bup up vss V = v(vdd12,vss)*v(unit_up,vss)
Bdn dn vss V = v(vdd12,vss)*v(unit_dn,vss)
Bup_late up_late vss V = v(vdd12,vss)*v(unit_up_late,vss)
Bdn_late dn_late vss V = v(vdd12,vss)*v(unit_dn_late,vss)

.model from_cmos adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)
.model to_unit dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=50p t_fall=50p)
.model one d_pullup(load=0)
.model flop d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=5p fall_delay=5p ic=0)
.model reset_and d_and(rise_delay={reset_delay} fall_delay=10p)
.model gate_or d_or(rise_delay=10p fall_delay=10p)
.model gate_and d_and(rise_delay=10p fall_delay=10p)
.model gate_inv d_inverter(rise_delay=5p fall_delay=5p)
.model window_buffer d_buffer(rise_delay={window+40e-12} fall_delay={window+40e-12})
.ends pfd
