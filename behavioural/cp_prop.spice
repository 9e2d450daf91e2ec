* Behavioural proportional pump

.subckt cp_prop vdd12 vss en up dn ip_bias vrefp vp
+ rp=10k cp=0.5p

* Take the pump current
Vsense bias ip_bias 0
Dbias vdd12 bias dbias
.model dbias d(is=1e-14)

* Switch the current into vp
* The pump gives out as vp nears either rail.
Bpump vss vp I = i(Vsense) * 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd12,vss))/0.03))
+ * (0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd12,vss))/0.03)) * tanh(v(vdd12,vp)/0.1)
+ - 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd12,vss))/0.03)) * tanh(v(vp,vss)/0.1))

* Add the loop filter
Rp vp vrefp {rp}
Cp vp vrefp {cp}
.ends cp_prop
