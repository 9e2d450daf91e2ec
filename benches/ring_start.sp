CULVR ring start from ring_en, sequenced as the control logic starts it

* The ring's supply is up and its tails are off until ring_en. The sequencer asserts
* fast_start with ring_en and releases it 256 reference cycles later (RING_FAST), and the
* ring must run at its steady frequency before the sequencer's wait ends. The regulator is
* held ideal at 1.5 V behind 2 Ohm, as in ring_ramp, so that this bench reads the ring
* core's start-up switch and ring_tune's filter apart from the regulator's own step
* (the ldo_load bench).

.param vi_set=0.6 vp_set=0.6

* Supplies
Vvdd18 vdd18 0 {vdd}
Vvdd12 vdd12 0 {vdd12}
Vregulator regulated 0 1.5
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

* Controls from the logic: ring_en and fast_start at 100 ns, fast_start low 256 cycles later
Ven en_src 0 PWL(0 0 100n 0 100.1n {vdd12})
Ren en_src en 500
Vfs fs_src 0 PWL(0 0 100n 0 100.1n {vdd12} 2.148u {vdd12} 2.1481u 0)
Rfs fs_src fs 500

* Band 15, the slowest, where the load bias sits highest
Vb0 b0_src 0 {vdd12}
Vb1 b1_src 0 {vdd12}
Vb2 b2_src 0 {vdd12}
Vb3 b3_src 0 {vdd12}
Rb0 b0_src band0 500
Rb1 b1_src band1 500
Rb2 b2_src band2 500
Rb3 b3_src band3 500

Xtune vring vdd12 0 en fs vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias ring_tune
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

* The ring's slowest band runs near 1.5 GHz at typical: 20 ps is over 30 steps a cycle
.options method=trap itl1=400 itl6=200
.tran 20p 2.8u 0 20p

* First swing of 100 mV after ring_en
Bswing swing 0 V=v(ph_p)-v(ph_n)
.meas tran t_run WHEN v(swing)=0.1 RISE=1 TD=100n
.meas tran run_ns PARAM='(t_run-100n)*1e9'

* Frequency over 8 cycles from 1.0, 1.6, 2.0 and 2.6 us
.meas tran a1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=1.0u
.meas tran a2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=1.0u
.meas tran f_1u0_ghz PARAM='8/(a2-a1)*1e-9'
.meas tran b1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=1.6u
.meas tran b2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=1.6u
.meas tran f_1u6_ghz PARAM='8/(b2-b1)*1e-9'
.meas tran c1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=2.0u
.meas tran c2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=2.0u
.meas tran f_2u0_ghz PARAM='8/(c2-c1)*1e-9'
.meas tran d1 WHEN v(ph_p)=v(ph_n) RISE=1 TD=2.6u
.meas tran d2 WHEN v(ph_p)=v(ph_n) RISE=9 TD=2.6u
.meas tran f_2u6_ghz PARAM='8/(d2-d1)*1e-9'

* Drift across the release of fast_start, and the charge left on the coupling capacitor:
* the load bias against the amplifier's output, which meet once the capacitor is charged
.meas tran drift_pct PARAM='100*(f_2u6_ghz/f_2u0_ghz-1)'
.meas tran vbl_2u6 AVG v(xdut.vbl) FROM=2.6u TO=2.7u
.meas tran va_2u6 AVG v(xdut.va) FROM=2.6u TO=2.7u
.meas tran vbl_off_mv PARAM='(vbl_2u6-va_2u6)*1e3'
.end
