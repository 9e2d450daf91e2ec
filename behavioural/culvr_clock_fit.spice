* Behavioural ring and feedback divider

* Loads ring_tune in the model bench's pump runs, so that those runs need no GHz time
* step. The frequency law of one band, ln(f) = law0 + law1 x + law2 x^2 with
* x = ln(I / iscale), is fitted at the corner from transistor runs of culvr_clock, where I
* is the sum of the two tail input currents. The divided phase is held in a 1 F capacitor
* in cycles of the feedback clock.

.subckt culvr_clock_fit vdd18 vdd12 vss vring vbcml itail_i itail_p band0 band1 band2 band3
+ m0 m1 m2 div_hold cnt_en clk_p clk_n fb quarter_p quarter_n
+ law0=21.8 law1=0.8 law2=0 iscale=400u imin=100u imax=1m n_div=24 phase0=-0.5
+ supply0=0 supply1=9.5

* Copy the ring's mirror inputs
Vsense_i itail_i input_i 0
XQDI input_i input_i edi vss npn13G2 Nx=1
XRDI edi vss vss rppd w=2e-6 l=2.6e-6 m=1 b=0
Vsense_p itail_p input_p 0
XQDP input_p input_p edp vss npn13G2 Nx=1
XRDP edp vss vss rppd w=1e-6 l=3.6e-6 m=1 b=0
XCWI itail_i vss cparasitic C=10f
XCWP itail_p vss cparasitic C=10f

* Draw the ring's supply current
Bsupply vring vss I = {supply0} + {supply1}*(i(Vsense_i) + i(Vsense_p))

* Convert the tail current to frequency
Bfreq freq vss V = exp({law0} + {law1}*v(x,vss) + {law2}*v(x,vss)*v(x,vss))
Bx x vss V = ln(min(max(i(Vsense_i) + i(Vsense_p), {imin}), {imax}) / {iscale})

* Integrate the divided phase while the divider runs
* The phase is held at the operating point, because a running integrator has none. The
* leak keeps the node defined there and is negligible over a run.
Brun run vss V = (time > 0) && (v(vdd12,vss) > 2*v(div_hold,vss)) ? 1 : 0
Bphase vss phase I = v(freq,vss)*v(run,vss)/{n_div}
Cphase phase vss 1
Rphase phase vss 1e15

* Drive the feedback clock through a gate's output resistance
* Its rising edges fall where phase + phase0 passes a whole cycle. A negative phase0 is the
* delay from release to the first edge, so the output is held low until a quarter cycle
* before that edge, where the free waveform is low too.
Bfb fb_src vss V = 0.5*v(vdd12,vss)*(1 + tanh(30*sin(6.283185307*(v(phase,vss) + {phase0}))))
+ * (v(phase,vss) + {phase0} > -0.25 ? 1 : 0)
Rfb fb_src fb 1k

* Park the outputs that the settling run does not use
Rclk_p clk_p vdd18 1k
Rclk_n clk_n vdd18 1k
Rquarter_p quarter_p vdd18 1k
Rquarter_n quarter_n vdd18 1k
.ends culvr_clock_fit
