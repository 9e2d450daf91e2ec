CULVR power-up from 0 V supplies through the start-up sequence

.include cells/culvr_core.spice

* Sequencer timing in reference cycles
* The regulator needs about 5 us from ldo_en at the slow corner, so ring_en waits 768 cycles.
* fast_start stays asserted for 256 cycles after ring_en, past the end of this run.
.param bias_cycles=256 ldo_cycles=768
.param t_bias=10u t_ldo={t_bias + bias_cycles*8n} t_ring={t_ldo + ldo_cycles*8n} t_end={t_ring + 100n}
.param t_fast={t_ring + bias_cycles*8n}
.param edge=50p
.csparam t_ldo={t_ldo}
.csparam ldo_wait={ldo_cycles*8n}
.csparam t_ring={t_ring}
.csparam t_end={t_end}
.csparam t_last={t_end - 0.5n}

* Supplies ramp from 0 V
Vsup18 vdd18_src 0 PWL(0 0 10u {vdd})
Rsup18 vdd18_src vdd18 0.2
Vsup12 vdd12_src 0 PWL(0 0 10u {vdd12})
Rsup12 vdd12_src vdd12 0.2

* Start-up enables
Vbias bias_src 0 PWL(0 0 {t_bias} 0 {t_bias + edge} {vdd12})
Rbias bias_src bias_en 1k
Vfast fast_src 0 PWL(0 0 {t_bias} 0 {t_bias + edge} {vdd12} {t_fast} {vdd12} {t_fast + edge} 0)
Rfast fast_src fast_start 1k
Vldo ldo_src 0 PWL(0 0 {t_ldo} 0 {t_ldo + edge} {vdd12})
Rldo ldo_src ldo_en 1k
Vring ring_src 0 PWL(0 0 {t_ring} 0 {t_ring + edge} {vdd12})
Rring ring_src ring_en 1k

* Codes held by the logic in reset: band 15, divider and PFD held, Vi preset
* These lines are high in reset, so they follow vdd12 up.
Vhigh high_src 0 PWL(0 0 10u {vdd12})
Rb0 high_src band0 1k
Rb1 high_src band1 1k
Rb2 high_src band2 1k
Rb3 high_src band3 1k
Rhold high_src div_hold 1k
Rpreset high_src preset 1k
Rloop loop_en 0 1k

* Reference and feedback held low
Rref ref_in 0 50
Rfb fb 0 1k

Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control
Xw11 vbcml 0 cparasitic C=50f

* Ring and its buffer, with ammeters on the tails and the supply
Vsense_i itail_i ring_i 0
Vsense_p itail_p ring_p 0
Vsense_r vring ring_s 0
Xring ring_s 0 ring_i ring_p band0 band1 band2 band3 ph_p ph_n ring_core
Xbuf vdd18 0 vbcml ph_p ph_n osc_p osc_n vco_buf
Xw1 osc_p 0 cparasitic C=20f
Xw2 osc_n 0 cparasitic C=20f
Xw9 ph_p 0 cparasitic C=10f
Xw10 ph_n 0 cparasitic C=10f

* Inject about sqrt(kTC) of charge (0.6 mV on the tap) every 10 ns after ring_en. The
* devices are silent in transient, so a balanced ring would otherwise start from rounding
* alone.
Ikick ph_p 0 PULSE(0 1u {t_ring} 10p 10p 10p 10n)

* Hold the time step near 10 ps from just before ring_en. The truncation error of this
* isolated capacitor sets the step, because the tail mirrors fail to converge at the 2 ns
* step that serves the rest of the run.
Vlimit limit 0 SIN(0 1 16G {t_ring - 5n})
Xlimit limit 0 cparasitic C=1p

.options method=trap klu
.tran 1n {t_end} 0 2n

.control
run

* Regulator settling between ldo_en and ring_en
let t_before = t_ring - 1n
meas tran vring_light find v(vring) at=$&t_before
meas tran vref_final find v(xcontrol.vref) at=$&t_before
let vring_error = abs(v(vring) / vring_light - 1)
meas tran t_settle when vring_error=0.01 cross=last from=$&t_ldo to=$&t_before
let vring_settle_us = (t_settle - t_ldo) * 1e6
meas tran vring_final find v(vring) at=$&t_last
meas tran vring_min min v(vring) from=$&t_ring to=$&t_end
let dip_ring_en_mv = (vring_light - vring_min) * 1e3

* Ring swing and start time
let swing = v(ph_p) - v(ph_n)
let t_tail = t_end - 30n
meas tran swing_full max swing from=$&t_tail to=$&t_end
let swing_90 = 0.9 * swing_full
meas tran t_full when swing=$&swing_90 rise=1 td=$&t_ring
let ring_start_ns = (t_full - t_ring) * 1e9

* Ring frequency over the last 20 ns
let t_count = t_end - 20n
meas tran t_first when swing=0 rise=1 td=$&t_count
meas tran t_tenth when swing=0 rise=11 td=$&t_count
let f_ring_ghz = 10 / (t_tenth - t_first) * 1e-9

* Tail and supply currents at the end
meas tran itail_i_end find i(Vsense_i) at=$&t_last
meas tran itail_p_end find i(Vsense_p) at=$&t_last
meas tran iring_end avg i(Vsense_r) from=$&t_count to=$&t_end
let t_half = t_end - 50n
meas tran itail_i_mid find i(Vsense_i) at=$&t_half
let itail_ma = (itail_i_end + itail_p_end) * 1e3
let ring_supply_ma = iring_end * 1e3
let tail_drift_pct_per_us = (itail_i_end - itail_i_mid) / itail_i_end / 50n * 1e-6 * 100

* Report
* The sweep waits at least 10 filter time constants (16 us) after ring_en, and the run
* ends 100 ns after it, so a ring at full swing by the end has started within the wait.
let ring_in_wait = (t_full lt t_end) and (swing_full gt 0.1)
let vring_in_wait = vring_settle_us * 1e-6 lt ldo_wait
let vring_final_v = vring_final
let vring_light_v = vring_light
let vref_v = vref_final
let swing_mv = swing_full * 1e3
echo "vring_settle_us = $&vring_settle_us"
echo "vring_final_v = $&vring_final_v"
echo "vring_light_load_v = $&vring_light_v"
echo "vref_v = $&vref_v"
echo "dip_ring_en_mv = $&dip_ring_en_mv"
echo "ring_start_ns = $&ring_start_ns"
echo "ring_swing_mv = $&swing_mv"
echo "ring_in_wait = $&ring_in_wait"
echo "vring_in_wait = $&vring_in_wait"
echo "f_ring_ghz = $&f_ring_ghz"
echo "itail_ma = $&itail_ma"
echo "ring_supply_ma = $&ring_supply_ma"
echo "tail_drift_pct_per_us = $&tail_drift_pct_per_us"
.endc
.end
