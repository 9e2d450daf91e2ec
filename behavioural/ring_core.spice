* Behavioural ring core

.subckt ring_core vring vss itail_i itail_p band0 band1 band2 band3 ph_p ph_n
+ kring=1e12 mirror=8 step=1.09 centre_band=5

* Sense the tail inputs
Vsense_i itail_i input_i 0
Dinput_i input_i vss dtail
Vsense_p itail_p input_p 0
Dinput_p input_p vss dtail
.model dtail d(is=1e-16)

* Draw the tail current from vring
Btail vring vss I = {mirror}*(i(Vsense_i) + i(Vsense_p))

* Decode the band
Bcode code vss V = u(v(band0,vss)-0.6) + 2*u(v(band1,vss)-0.6)
+ + 4*u(v(band2,vss)-0.6) + 8*u(v(band3,vss)-0.6)

* Convert the current to frequency (GHz)
Bfreq freq vss V = 1e-9*{kring*mirror}*(i(Vsense_i) + i(Vsense_p))
+ * exp(({centre_band} - v(code,vss))*{ln(step)})

* Integrate the phase
* The radial term holds the amplitude at 1 V without touching the phase,
* and the kick starts it from the all-zero operating point.
Cx x vss 1p
Cy y vss 1p
Bx vss x I = 1p*(-6.2832e9*v(freq,vss)*v(y,vss)
+ + 1.2566e9*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(x,vss))
By vss y I = 1p*(6.2832e9*v(freq,vss)*v(x,vss)
+ + 1.2566e9*(1 - v(x,vss)*v(x,vss) - v(y,vss)*v(y,vss))*v(y,vss))
Ikick vss x PWL(0 0 5p 50m 15p 50m 20p 0)

* Drive the taps
Bph_p ph_p vss V = v(vring,vss) - 0.15 + 0.15*tanh(3*v(x,vss))/tanh(3)
Bph_n ph_n vss V = v(vring,vss) - 0.15 - 0.15*tanh(3*v(x,vss))/tanh(3)
.ends ring_core
