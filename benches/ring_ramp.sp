CULVR ring power-up with the bank selected

.param vi_set=0.6 vp_set=0.6

* Supplies
Vvdd18 vdd18 0 {vdd}
Vvdd12 vdd12 0 {vdd12}
* The regulator's output rises from 0 V with a 7 ns time constant (95 % at 21 ns). A 20 ns
* linear ramp stopped at slow on a time step at its corner once Gp was set by RGP.
Vregulator regulated 0 EXP(0 1.5 0 7n 1 1n)
Rregulator regulated vring 2

* Tuning inputs and references
Vvi vi_src 0 {vi_set}
Rvi vi_src vi 1k
Vvp vp_src 0 {vp_set}
Rvp vp_src vp 1k
Vvrefp vrefp_src 0 0.6
Rvrefp vrefp_src vrefp 1k
Iring ib_ring 0 50u

* Pump bias pins as the pumps present them
Xpump_p ip_bias ip_bias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=1 m=1
Xpump_i ii_bias ii_bias vdd12 vdd12 sg13_lv_pmos w=2u l=1u ng=1 m=1

* Controls from the logic
Ven en_src 0 {vdd12}
Ren en_src en 500
* Bank at code 15 from time zero, code 0 at 450 ns, code 15 again at 490 ns
Vb0 b0_src 0 PWL(0 {vdd12} 450n {vdd12} 450.05n 0 490n 0 490.05n {vdd12})
Vb1 b1_src 0 PWL(0 {vdd12} 450n {vdd12} 450.05n 0 490n 0 490.05n {vdd12})
Vb2 b2_src 0 PWL(0 {vdd12} 450n {vdd12} 450.05n 0 490n 0 490.05n {vdd12})
Vb3 b3_src 0 PWL(0 {vdd12} 450n {vdd12} 450.05n 0 490n 0 490.05n {vdd12})
Rb0 b0_src band0 500
Rb1 b1_src band1 500
Rb2 b2_src band2 500
Rb3 b3_src band3 500

Xtune vring vdd12 0 en 0 vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias ring_tune
Vsense_i itail_i core_i 0
Vsense_p itail_p core_p 0
Xdut vring 0 core_i core_p band0 band1 band2 band3 ph_p ph_n ring_core

* Buffer input pair as the tap load
Ibcml vdd18 vbcml 100u
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=1
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 m=1 b=0
Xql lo_n ph_p lo_t 0 npn13G2 Nx=1
Xqr lo_p ph_n lo_t 0 npn13G2 Nx=1
Xqt lo_t vbcml lo_e 0 npn13G2 Nx=4
Xrt lo_e 0 0 rppd w=1e-6 l=7e-6 m=4 b=0
Xrl vdd18 lo_n 0 rppd w=1e-6 l=5.5e-6 m=1 b=0
Xrr vdd18 lo_p 0 rppd w=1e-6 l=5.5e-6 m=1 b=0

* Start the tail-bias filter charged
* Its 1.7 us time constant holds the bias through this run, and fast_start stays low so the
* filter resistors are not shorted. The gate line's capacitor is returned to vring, so its
* node starts 0.72 V below vring's 0 V and follows the ramp.
* The kit's cmim holds its charge on an inner node behind 55 mOhm, so that node is set too.
.ic v(xtune.vbcf)=-0.72 v(xtune.xcf1.1)=-0.72 v(xtune.vbnf)=0.39 v(xtune.xcf2.1)=0.39

* Every other node starts at 0 V, so the inner plates see the full vring step. The first
* window opens at 430 ns, once the ring's start-up switch has let the replica amplifier
* charge the load bias's coupling capacitor.
.options method=trap itl1=400 itl6=200
.tran 4p 530n 0 4p uic

.meas tran inner_peak_v MAX v(xdut.x13p) FROM=0 TO=430n
.meas tran inner_end_v FIND v(xdut.x13p) AT=430n
* Time at which the integral tail line reaches 100 uA, after the first 1 ns: at 250 uA from
* time zero it read the first time step of the uic start, and at slow the settled line sits
* under 250 uA
.meas tran t_start WHEN i(Vsense_i)=100u RISE=1 TD=1n
.meas tran start_ns PARAM='t_start*1e9'
.meas tran a1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=430n
.meas tran a2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=430n
.meas tran f_code15_ghz PARAM='8/(a2-a1)*1e-9'
.meas tran b1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=470n
.meas tran b2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=470n
.meas tran f_code0_ghz PARAM='8/(b2-b1)*1e-9'
.meas tran c1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=510n
.meas tran c2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=510n
.meas tran f_code15_again_ghz PARAM='8/(c2-c1)*1e-9'
.meas tran bank_ratio PARAM='f_code0_ghz/f_code15_again_ghz'
.end
