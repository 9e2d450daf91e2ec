CULVR ldo supply rejection at 10 MHz under the running ring

.include cells/culvr_core.spice

* Supply 20 mV below nominal plus a 20 mV sine
Vdd vdd_dc 0 {vdd - 0.02}
Vrip vdd18 vdd_dc SIN(0 20m 10meg 0)
Vdd12 vdd12 0 {vdd12}

* Reference held low
Vref ref_src 0 0
Rref ref_src ref_in 50

* Controls through 1 kOhm: band 15, loop open, divider held, count path off
Vhigh high_src 0 {vdd12}
Rband0 high_src band0 1k
Rband1 high_src band1 1k
Rband2 high_src band2 1k
Rband3 high_src band3 1k
Rdiv_hold high_src div_hold 1k
Rbias_en high_src bias_en 1k
Rldo_en high_src ldo_en 1k
Rring_en high_src ring_en 1k
Rm0 0 m0 1k
Rm1 0 m1 1k
Rm2 0 m2 1k
Rloop_en 0 loop_en 1k
Rpreset 0 preset 1k
Rfast_start 0 fast_start 1k
Rcnt_en 0 cnt_en 1k

* Two copies of the loop, light and heavy load
* Each copy holds its own bandgap, regulator, ring_tune and ring, with Vi at 0.3 V
* and 0.9 V, so one run gives both loads.
Xcontrol_low vdd18 vdd12 0 ref_in fb_low div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring_low vbcml_low itail_i_low itail_p_low up_late_low dn_late_low culvr_control
Vsense_low vring_low ring_low 0
Xclock_low vdd18 vdd12 0 ring_low vbcml_low itail_i_low itail_p_low band0 band1 band2 band3
+ m0 m1 m2 div_hold cnt_en clk_p_low clk_n_low fb_low quarter_p_low quarter_n_low culvr_clock
Xw5_low fb_low 0 cparasitic C=15f
Xw11_low vbcml_low 0 cparasitic C=50f
Xload_p_low clk_p_low 0 cparasitic C=100f
Xload_n_low clk_n_low 0 cparasitic C=100f

Xcontrol_high vdd18 vdd12 0 ref_in fb_high div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring_high vbcml_high itail_i_high itail_p_high up_late_high dn_late_high
+ culvr_control
Vsense_high vring_high ring_high 0
Xclock_high vdd18 vdd12 0 ring_high vbcml_high itail_i_high itail_p_high band0 band1 band2
+ band3 m0 m1 m2 div_hold cnt_en clk_p_high clk_n_high fb_high quarter_p_high quarter_n_high
+ culvr_clock
Xw5_high fb_high 0 cparasitic C=15f
Xw11_high vbcml_high 0 cparasitic C=50f
Xload_p_high clk_p_high 0 cparasitic C=100f
Xload_n_high clk_n_high 0 cparasitic C=100f

* Kick both rings off their balanced operating points
Ikick_low xclock_low.ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)
Ikick_high xclock_high.ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)

* Start Vi on Ci and vring at its set point
.ic v(xcontrol_low.vi)=0.3 v(xcontrol_high.vi)=0.9
.nodeset v(vring_low)=1.5 v(vring_high)=1.5

.options method=trap klu rshunt=1e12
.tran 1p 300n 0 20p

.control
set noaskquit
run

* Ring oscillation check
let tap_low = v(xclock_low.ph_p) - v(xclock_low.ph_n)
let tap_high = v(xclock_high.ph_p) - v(xclock_high.ph_n)
meas tran swing_low pp tap_low from=250n to=300n
meas tran swing_high pp tap_high from=250n to=300n
echo "ring_swing_low_v = $&swing_low"
echo "ring_swing_high_v = $&swing_high"

* Ring supply currents
meas tran ring_low_a avg i(Vsense_low) from=100n to=300n
meas tran ring_high_a avg i(Vsense_high) from=100n to=300n
let ring_low_ma = ring_low_a * 1e3
let ring_high_ma = ring_high_a * 1e3
echo "ring_supply_low_ma = $&ring_low_ma"
echo "ring_supply_high_ma = $&ring_high_ma"

* Take the 10 MHz terms over two whole periods after the first
* The onset of the sine starts a slow settling of the regulator, so the mean of each
* period is fitted as a straight line and removed before the Fourier sums.
let omega = 2 * pi * 10meg
meas tran supply_first avg v(vdd18) from=100n to=200n
meas tran supply_second avg v(vdd18) from=200n to=300n
let supply = v(vdd18) - supply_first - (supply_second - supply_first) * (time - 150n) / 100n
meas tran low_first avg v(vring_low) from=100n to=200n
meas tran low_second avg v(vring_low) from=200n to=300n
let low = v(vring_low) - low_first - (low_second - low_first) * (time - 150n) / 100n
meas tran high_first avg v(vring_high) from=100n to=200n
meas tran high_second avg v(vring_high) from=200n to=300n
let high = v(vring_high) - high_first - (high_second - high_first) * (time - 150n) / 100n

* Integrate against sine and cosine
let supply_sin = supply * sin(omega * time)
let supply_cos = supply * cos(omega * time)
let low_sin = low * sin(omega * time)
let low_cos = low * cos(omega * time)
let high_sin = high * sin(omega * time)
let high_cos = high * cos(omega * time)
meas tran supply_s integ supply_sin from=100n to=300n
meas tran supply_c integ supply_cos from=100n to=300n
meas tran low_s integ low_sin from=100n to=300n
meas tran low_c integ low_cos from=100n to=300n
meas tran high_s integ high_sin from=100n to=300n
meas tran high_c integ high_cos from=100n to=300n

* Report the worse load
let transfer_low = 10 * log10((low_s^2 + low_c^2) / (supply_s^2 + supply_c^2))
let transfer_high = 10 * log10((high_s^2 + high_c^2) / (supply_s^2 + supply_c^2))
let transfer_db = transfer_low
if transfer_high > transfer_low
  let transfer_db = transfer_high
end
echo "transfer_low_db = $&transfer_low"
echo "transfer_high_db = $&transfer_high"
echo "transfer_db = $&transfer_db"
.endc
.end
