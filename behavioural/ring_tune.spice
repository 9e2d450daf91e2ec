* Behavioural ring tuning

.subckt ring_tune vring vdd12 vss en fast_start vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias
+ gi=1.8m gp=3.75m mirror=8 split=1m centre=60

* Take the reference current
Vsense_ref reference ib_ring 0
Dreference vring reference dbias
.model dbias d(is=1e-14)

* Source the tail currents
* A fixed part of the centre current goes out on itail_p, so the proportional
* output never has to reverse.
Bitail_i vring itail_i I = u(v(en,vss)-0.6)/{mirror}
+ * max({centre}*i(Vsense_ref) - {split} + {gi}*(v(vi,vss)-0.6), 0)
+ * tanh(v(vring,itail_i)/0.1)
Bitail_p vring itail_p I = u(v(en,vss)-0.6)/{mirror}
+ * max({split} + {gp}*v(vp,vrefp), 0)
+ * tanh(v(vring,itail_p)/0.1)

* Sink the pump biases
Bip_bias ip_bias vss I = u(v(en,vss)-0.6)/150
+ * ({centre}*i(Vsense_ref) + {gi}*(v(vi,vss)-0.6)) * tanh(v(ip_bias,vss)/0.05)
Bii_bias ii_bias vss I = u(v(en,vss)-0.6)/300
+ * ({centre}*i(Vsense_ref) + {gi}*(v(vi,vss)-0.6)) * tanh(v(ii_bias,vss)/0.05)
.ends ring_tune
