* Behavioural integral pump

.subckt cp_int vdd12 vss en preset up dn ii_bias vpreset vi
+ ci=3p rpreset=500

* Take the pump current
Vsense bias ii_bias 0
Dbias vdd12 bias dbias
.model dbias d(is=1e-14)

* Switch the current into vi
Bpump vss vi I = i(Vsense) * 0.5*(1 + tanh((v(en,vss) - 0.5*v(vdd12,vss))/0.03))
+ * (0.5*(1 + tanh((v(up,vss) - 0.5*v(vdd12,vss))/0.03)) * tanh(v(vdd12,vi)/0.1)
+ - 0.5*(1 + tanh((v(dn,vss) - 0.5*v(vdd12,vss))/0.03)) * tanh(v(vi,vss)/0.1))

* Hold Ci at vpreset
Bpreset vi vpreset I = 0.5*(1 + tanh((v(preset,vss) - 0.5*v(vdd12,vss))/0.03))
+ * v(vi,vpreset)/{rpreset}

* Add the integrating capacitor
* The leak only gives the operating point a path from vi.
Ci vi vss {ci}
Rleak vi vss 1e12
.ends cp_int
