* Behavioural ring regulator

.subckt ldo vdd18 vss en vref ib_ldo vring
+ rout=0.5 cout=300p

* Take the bias current
Vsense bias ib_ldo 0
Dbias vdd18 bias dbias
.model dbias d(is=1e-14)

* Regulate to 1.25 vref
* The output drops out 0.1 V under vdd18.
Bout regulated vss V = 0.5*(1 + tanh((v(en,vss) - 0.6)/0.03))
+ * min(1.25*v(vref,vss), v(vdd18,vss) - 0.1)
Rout regulated vring {rout}
Cout vring vss {cout}
.ends ldo
