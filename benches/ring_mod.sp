CULVR ring response to proportional modulation

.param code=8 vi_set=0.6 vring_set=1.5 step=20m tone=10m start=40n

* Supplies
Vvdd18 vdd18 0 {vdd}
Vvdd12 vdd12 0 {vdd12}
Vregulator regulated 0 {vring_set}
Rregulator regulated vring 2

* Tuning inputs and references
Vvi vi_src 0 {vi_set}
Rvi vi_src vi 1k
* Static steps of vp first, then three tones with whole periods in 100 ns
Bvp vp_src 0 V='0.6 + (time < 20n ? -step : time < start ? step : tone*(sin(6.2832e7*(time-start)) + sin(1.88496e8*(time-start)) + sin(3.1416e8*(time-start))))'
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

* Instantaneous frequency in GHz from two taps 90 degrees apart
Bfreq fi 0 V='(v(xdut.o2p,xdut.o2n)*ddt(v(ph_p,ph_n)) - v(ph_p,ph_n)*ddt(v(xdut.o2p,xdut.o2n)))/(v(ph_p,ph_n)**2 + v(xdut.o2p,xdut.o2n)**2 + 1e-4)/6.2832e9'
Bi10 i10 0 V='v(fi)*sin(6.2832e7*(time-start))'
Bq10 q10 0 V='v(fi)*cos(6.2832e7*(time-start))'
Bi30 i30 0 V='v(fi)*sin(1.88496e8*(time-start))'
Bq30 q30 0 V='v(fi)*cos(1.88496e8*(time-start))'
Bi50 i50 0 V='v(fi)*sin(3.1416e8*(time-start))'
Bq50 q50 0 V='v(fi)*cos(3.1416e8*(time-start))'

* Kick the ring off its balanced operating point; an .ic on the ring nodes
* leaves the fast-corner operating point without convergence.
Ikick ph_p 0 PULSE(0 200u 20p 20p 20p 100p 1)

* Start the operating point with gmin stepping
* At the fast corner the operating point is found only with the plain Newton solve skipped
* and every node held lightly to ground (1 pA at a node, 100 pA at a junction).
.options method=trap itl1=400 itl6=200 noopiter gmin=1e-10 rshunt=1e12
.tran 4p 140n 0 4p

* Static slope from the two steps
.meas tran f_minus AVG v(fi) FROM=8n TO=20n
.meas tran f_plus AVG v(fi) FROM=28n TO=40n
.meas tran f_ghz PARAM='abs(f_plus + f_minus)/2'
.meas tran dc_slope_ghz_per_v PARAM='abs(f_plus - f_minus)/(2*step)'

* Tone amplitudes and phases against the static slope
.meas tran i10 AVG v(i10) FROM=40n TO=140n
.meas tran q10 AVG v(q10) FROM=40n TO=140n
.meas tran i30 AVG v(i30) FROM=40n TO=140n
.meas tran q30 AVG v(q30) FROM=40n TO=140n
.meas tran i50 AVG v(i50) FROM=40n TO=140n
.meas tran q50 AVG v(q50) FROM=40n TO=140n
.meas tran ratio_10mhz PARAM='2*sqrt(i10*i10 + q10*q10)/(tone*dc_slope_ghz_per_v)'
.meas tran ratio_30mhz PARAM='2*sqrt(i30*i30 + q30*q30)/(tone*dc_slope_ghz_per_v)'
.meas tran ratio_50mhz PARAM='2*sqrt(i50*i50 + q50*q50)/(tone*dc_slope_ghz_per_v)'
.meas tran lag_10mhz_deg PARAM='abs(atan(q10/i10))*57.296'
.meas tran lag_30mhz_deg PARAM='abs(atan(q30/i30))*57.296'
.meas tran lag_50mhz_deg PARAM='abs(atan(q50/i50))*57.296'
.end
