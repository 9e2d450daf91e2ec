CULVR ring at one band

.param code=8 vi_set=0.6 vp_set=0.6 vring_set=1.5

* Supplies
Vvdd18 vdd18 0 {vdd}
Vvdd12 vdd12 0 {vdd12}
Vregulator regulated 0 {vring_set}
Rregulator regulated vring 2

* Tuning inputs and references
Vvi vi_src 0 {vi_set}
Rvi vi_src vi 1k
Vvp vp_src 0 {vp_set}
Rvp vp_src vp 1k
Vvrefp vrefp_src 0 0.6
Rvrefp vrefp_src vrefp 1k

* Ring bias from the bandgap, its regulator pin held as the LDO holds it
Xbias vdd18 0 en 0 vref vrefp_bias vpreset vbcml_bias ib_ring ib_ldo bandgap
Xldo_pin ib_ldo ib_ldo vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1

* Pump bias pins as the pumps present them
Xpump_p ip_bias ip_bias vdd12 vdd12 sg13_lv_pmos w=4u l=1u ng=1 m=1
Xpump_i ii_bias ii_bias vdd12 vdd12 sg13_lv_pmos w=2u l=1u ng=1 m=1

* Controls from the logic
Ven en_src 0 {vdd12}
Ren en_src en 500
Vb0 b0_src 0 {code%2>0 ? vdd12 : 0}
Vb1 b1_src 0 {floor(code/2)%2>0 ? vdd12 : 0}
Vb2 b2_src 0 {floor(code/4)%2>0 ? vdd12 : 0}
Vb3 b3_src 0 {floor(code/8)%2>0 ? vdd12 : 0}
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

* Kick the ring off its balanced operating point; an .ic on the ring nodes
* leaves the fast-corner operating point without convergence.
Ikick ph_p 0 PULSE(0 200u 20p 20p 20p 100p 1)

.options method=trap itl1=400 itl6=200
.tran 4p 10n 0 4p

* Frequency over eight whole periods after start-up
.meas tran t_start WHEN v(ph_p)=v(ph_n) RISE=1 TD=3n
.meas tran t_stop WHEN v(ph_p)=v(ph_n) RISE=9 TD=3n
.meas tran f_ghz PARAM='8/(t_stop-t_start)*1e-9'
.meas tran input_i AVG i(Vsense_i) FROM=3n TO=10n
.meas tran input_p AVG i(Vsense_p) FROM=3n TO=10n
.meas tran itail_ma PARAM='8e3*(input_i+input_p)'
.meas tran ring_supply AVG i(Vregulator) FROM=3n TO=10n
.meas tran ring_ma PARAM='-1e3*ring_supply'

* Tail headroom and pump bias
.meas tran tail_vce_min_v MIN par('v(xdut.e1)-v(xdut.ti1a)') FROM=3n TO=10n
.meas tran tail_re_v AVG v(xdut.ti1a) FROM=3n TO=10n
.meas tran pump_supply AVG i(Vvdd12) FROM=3n TO=10n
.meas tran pump_bias_ua PARAM='-1e6*pump_supply'
.end
