CULVR ring response to proportional modulation

.include cells/culvr_core.spice

.param step=20m tone=10m start=40n

* Supplies
Vdd18 vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* Reference held low
Vref ref_src 0 0
Rref ref_src ref_in 50

* Controls through 1 kOhm: band 8, Vi at the preset, loop open, divider held
Vhigh high_src 0 {vdd12}
Rband3 high_src band3 1k
Rpreset high_src preset 1k
Rdiv_hold high_src div_hold 1k
Rbias_en high_src bias_en 1k
Rldo_en high_src ldo_en 1k
Rring_en high_src ring_en 1k
Rband0 0 band0 1k
Rband1 0 band1 1k
Rband2 0 band2 1k
Rm0 0 m0 1k
Rm1 0 m1 1k
Rm2 0 m2 1k
Rloop_en 0 loop_en 1k
Rfast_start 0 fast_start 1k
Rcnt_en 0 cnt_en 1k

* Drive vp through 1 kOhm against the loop filter
* Static steps first, then three tones with whole periods in 100 ns
Bvp vp_src 0 V='0.6 + (time < 20n ? -step : time < start ? step : tone*(sin(6.2832e7*(time-start)) + sin(1.88496e8*(time-start)) + sin(3.1416e8*(time-start))))'
Rvp vp_src xcontrol.vp 1k

Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control

* Ammeters on the tail inputs
Vsense_i itail_i ring_i 0
Vsense_p itail_p ring_p 0

Xclock vdd18 vdd12 0 vring vbcml ring_i ring_p band0 band1 band2 band3 m0 m1 m2
+ div_hold cnt_en clk_p clk_n fb quarter_p quarter_n culvr_clock
Xw5 fb 0 cparasitic C=15f
Xw11 vbcml 0 cparasitic C=50f

* Output load
Xload_p clk_p 0 cparasitic C=100f
Xload_n clk_n 0 cparasitic C=100f

* Kick the ring off its balanced operating point
Ikick xclock.ph_p 0 PULSE(0 200u 20p 50p 50p 50p 1)

* Instantaneous frequency in GHz from two taps 90 degrees apart
Bfreq fi 0 V='(v(xclock.xring.o2p,xclock.xring.o2n)*ddt(v(xclock.ph_p,xclock.ph_n)) - v(xclock.ph_p,xclock.ph_n)*ddt(v(xclock.xring.o2p,xclock.xring.o2n)))/(v(xclock.ph_p,xclock.ph_n)**2 + v(xclock.xring.o2p,xclock.xring.o2n)**2 + 1e-4)/6.2832e9'

* Start Vi at the preset and vring at its set point
* The operating point is not found with Vi left free under the preset.
.ic v(xcontrol.vi)=0.6
.nodeset v(vring)=1.5

.options method=trap klu rshunt=1e12
.tran 4p 140n 0 6p

.control
set noaskquit
run

* Static slope from the two steps
let ip_ma = i(Vsense_p) * 1e3
meas tran f_minus avg v(fi) from=8n to=20n
meas tran f_plus avg v(fi) from=28n to=40n
meas tran ip_minus avg ip_ma from=8n to=20n
meas tran ip_plus avg ip_ma from=28n to=40n
let f_ghz = (f_plus + f_minus) / 2
let dc_slope_ghz_per_ma = (f_plus - f_minus) / (ip_plus - ip_minus)
let ip_step_ua = abs(ip_plus - ip_minus) * 1e3
echo "f_ghz = $&f_ghz"
echo "ip_step_ua = $&ip_step_ua"
echo "dc_slope_ghz_per_ma = $&dc_slope_ghz_per_ma"

* Demodulate frequency and tail current at each tone
* The phase is taken against the measured itail_p, so the lag is that of the ring
* and its load replica alone.
let w10 = 2 * pi * 10e6 * (time - 40n)
let f_sin10 = v(fi) * sin(w10)
let f_cos10 = v(fi) * cos(w10)
let i_sin10 = ip_ma * sin(w10)
let i_cos10 = ip_ma * cos(w10)
meas tran fs10 avg f_sin10 from=40n to=140n
meas tran fc10 avg f_cos10 from=40n to=140n
meas tran is10 avg i_sin10 from=40n to=140n
meas tran ic10 avg i_cos10 from=40n to=140n
let ratio_10mhz = sqrt(fs10^2 + fc10^2) / (sqrt(is10^2 + ic10^2) * dc_slope_ghz_per_ma)
let lag_10mhz_deg = abs(ph((fs10 + j(fc10)) / (is10 + j(ic10)))) * 180 / pi
echo "ratio_10mhz = $&ratio_10mhz"
echo "lag_10mhz_deg = $&lag_10mhz_deg"

let w30 = 2 * pi * 30e6 * (time - 40n)
let f_sin30 = v(fi) * sin(w30)
let f_cos30 = v(fi) * cos(w30)
let i_sin30 = ip_ma * sin(w30)
let i_cos30 = ip_ma * cos(w30)
meas tran fs30 avg f_sin30 from=40n to=140n
meas tran fc30 avg f_cos30 from=40n to=140n
meas tran is30 avg i_sin30 from=40n to=140n
meas tran ic30 avg i_cos30 from=40n to=140n
let ratio_30mhz = sqrt(fs30^2 + fc30^2) / (sqrt(is30^2 + ic30^2) * dc_slope_ghz_per_ma)
let lag_30mhz_deg = abs(ph((fs30 + j(fc30)) / (is30 + j(ic30)))) * 180 / pi
echo "ratio_30mhz = $&ratio_30mhz"
echo "lag_30mhz_deg = $&lag_30mhz_deg"

let w50 = 2 * pi * 50e6 * (time - 40n)
let f_sin50 = v(fi) * sin(w50)
let f_cos50 = v(fi) * cos(w50)
let i_sin50 = ip_ma * sin(w50)
let i_cos50 = ip_ma * cos(w50)
meas tran fs50 avg f_sin50 from=40n to=140n
meas tran fc50 avg f_cos50 from=40n to=140n
meas tran is50 avg i_sin50 from=40n to=140n
meas tran ic50 avg i_cos50 from=40n to=140n
let ratio_50mhz = sqrt(fs50^2 + fc50^2) / (sqrt(is50^2 + ic50^2) * dc_slope_ghz_per_ma)
let lag_50mhz_deg = abs(ph((fs50 + j(fc50)) / (is50 + j(ic50)))) * 180 / pi
echo "ratio_50mhz = $&ratio_50mhz"
echo "lag_50mhz_deg = $&lag_50mhz_deg"
.endc
.end
