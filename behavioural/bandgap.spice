* Behavioural bandgap

.subckt bandgap vdd18 vss en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo
+ corner=75k

* Decode the enable
Benable enable vss V = 0.5*(1 + tanh((v(en,vss) - 0.6)/0.03))

* Filter the ring bias
* fast_start shortens the time constant to 20 ns.
Cfilter filtered vss 1p
Bfilter vss filtered I = 1p*v(enable,filtered)
+ * (0.5*(1 + tanh((v(fast_start,vss) - 0.6)/0.03))*(50e6 - 6.2832*{corner}) + 6.2832*{corner})

* Drive the references
Bvref vref_source vss V = 1.2*v(enable,vss)
Rvref vref_source vref 100
Bvrefp vrefp_source vss V = 0.6*v(enable,vss)
Rvrefp vrefp_source vrefp 20
Bvpreset vpreset_source vss V = 0.6*v(enable,vss)
Rvpreset vpreset_source vpreset 20
Bvbcml vbcml_source vss V = 1.0*v(enable,vss)
Rvbcml vbcml_source vbcml 100

* Sink the bias currents
Bib_ring ib_ring vss I = 50u*v(filtered,vss)*tanh(v(ib_ring,vss)/0.05)
Bib_ldo ib_ldo vss I = 10u*v(enable,vss)*tanh(v(ib_ldo,vss)/0.05)
.ends bandgap
