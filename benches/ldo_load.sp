CULVR ldo load steps from the ring, its tuning and a search

.include cells/culvr_core.spice

* Step times, with the start-up waits of the sequencer
.param t_bias=10u t_ldo={t_bias + 256*8n} t_light={t_ldo + 5.5u} t_ring={t_light + 2u}
.param t_preset={t_ring + 150n} t_close={t_preset + 150n} t_end={t_close + 150n} edge=50p
.csparam t_light={t_light}
.csparam t_ring={t_ring}
.csparam t_preset={t_preset}
.csparam t_close={t_close}
.csparam t_end={t_end}
.csparam t_last={t_end - 0.5n}

* Vi held on Ci before the preset
.param vi_start=0.3

* Supplies ramp from 0 V
Vsup18 vdd18_src 0 PWL(0 0 10u {vdd})
Rsup18 vdd18_src vdd18 0.2
Vsup12 vdd12_src 0 PWL(0 0 10u {vdd12})
Rsup12 vdd12_src vdd12 0.2

* Start-up enables, ring last
Vbias bias_src 0 PWL(0 0 {t_bias} 0 {t_bias + edge} {vdd12})
Rbias bias_src bias_en 1k
Vfast fast_src 0 PWL(0 0 {t_bias} 0 {t_bias + edge} {vdd12} {t_ldo} {vdd12} {t_ldo + edge} 0)
Rfast fast_src fast_start 1k
Vldo ldo_src 0 PWL(0 0 {t_ldo} 0 {t_ldo + edge} {vdd12})
Rldo ldo_src ldo_en 1k
Vring ring_src 0 PWL(0 0 {t_ring} 0 {t_ring + edge} {vdd12})
Rring ring_src ring_en 1k

* Search: preset at t_preset, then loop close a little before the first comparison
Vpreset preset_src 0 PWL(0 0 {t_preset} 0 {t_preset + edge} {vdd12}
+ {t_close - 2n} {vdd12} {t_close - 2n + edge} 0)
Rpreset preset_src preset 1k
Vhold hold_src 0 PWL(0 0 10u {vdd12} {t_close - 2n} {vdd12} {t_close - 2n + edge} 0)
Rhold hold_src pfd_hold 1k
Vloop loop_src 0 PWL(0 0 {t_close - 2n} 0 {t_close - 2n + edge} {vdd12})
Rloop loop_src loop_en 1k

* First comparison after the close: feedback 4 ns behind the reference, a half-cycle UP
Vref ref_src 0 PULSE(0 {vdd12} {t_close} {edge} {edge} 3.95n 1)
Rref ref_src ref_in 50
Vfb fb_src 0 PULSE(0 {vdd12} {t_close + 4n} {edge} {edge} 3.95n 1)
Rfb fb_src fb 50

* Ring codes: band 15
Vhigh high_src 0 PWL(0 0 10u {vdd12})
Rb0 high_src band0 1k
Rb1 high_src band1 1k
Rb2 high_src band2 1k
Rb3 high_src band3 1k

Xcontrol vdd18 vdd12 0 ref_in fb pfd_hold loop_en preset bias_en fast_start ldo_en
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

* Light-load test step: about 20 uA through a kit resistor and switch
Vtest test_src 0 PWL(0 0 {t_light} 0 {t_light + 1n} {vdd12})
Rtest test_src test_gate 1k
XMtest test_d test_gate 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XRtest vring test_d 0 rhigh w=0.5u l=28u m=1 b=0

* Inject about sqrt(kTC) of charge every 10 ns after ring_en, so that the silent ring
* starts as a real one would instead of from rounding.
Ikick ph_p 0 PULSE(0 1u {t_ring} 10p 10p 10p 10n)

* Hold the time step near 10 ps from just before ring_en, fading over about 100 ns. The
* truncation error of this isolated capacitor sets the step, because the tail mirrors fail
* to converge at the 2 ns step that serves the start-up. The running ring holds its own step.
Vlimit limit 0 SIN(0 1 16G {t_ring - 5n} 3e7)
Xlimit limit 0 cparasitic C=1p

* Ci holds Vi until the preset, because the pumps are off
.ic v(xcontrol.vi)={vi_start}

.options method=trap klu
.tran 1n {t_end} 0 2n

.control
run

* Light load before ring_en
let t_a = t_light - 1n
let t_b = t_ring - 1n
meas tran light_before find v(vring) at=$&t_a
meas tran light_after find v(vring) at=$&t_b
meas tran light_min min v(vring) from=$&t_light to=$&t_b
meas tran light_min_at min_at v(vring) from=$&t_light to=$&t_b
meas tran light_max max v(vring) from=$&light_min_at to=$&t_b
meas tran light_iload find i(Vsense_r) at=$&t_a
let light_dip_mv = (light_before - light_min) * 1e3
let light_rebound_pct = (light_max - light_after) / (light_after - light_min) * 100
let light_error = abs(v(vring) - light_after) / (light_after - light_min)
meas tran light_settle when light_error=0.1 cross=last
let light_settle_ns = (light_settle - t_light) * 1e9

* Ring enable, at the Vi held on Ci
let t_a = t_ring - 1n
let t_b = t_preset - 1n
let t_c = t_b - 20n
meas tran ring_before find v(vring) at=$&t_a
meas tran ring_min min v(vring) from=$&t_ring to=$&t_b
meas tran ring_max max v(vring) from=$&t_ring to=$&t_b
meas tran iring_after avg i(Vsense_r) from=$&t_c to=$&t_b
let dip_ring_en_mv = (ring_before - ring_min) * 1e3
let over_ring_en_mv = (ring_max - ring_before) * 1e3

* Vi preset
let t_a = t_preset - 1n
let t_c = t_a - 20n
meas tran preset_before avg v(vring) from=$&t_c to=$&t_a
meas tran ipreset_before avg i(Vsense_r) from=$&t_c to=$&t_a
let t_b = t_close - 3n
let t_c = t_b - 20n
meas tran preset_min min v(vring) from=$&t_preset to=$&t_b
meas tran preset_max max v(vring) from=$&t_preset to=$&t_b
meas tran ipreset_after avg i(Vsense_r) from=$&t_c to=$&t_b
let dip_preset_mv = (preset_before - preset_min) * 1e3
let over_preset_mv = (preset_max - preset_before) * 1e3
let preset_step_ma = (ipreset_after - ipreset_before) * 1e3

* Vp kick at loop close
meas tran close_before avg v(vring) from=$&t_c to=$&t_b
meas tran close_min min v(vring) from=$&t_close to=$&t_last
meas tran close_max max v(vring) from=$&t_close to=$&t_last
let dip_close_mv = (close_before - close_min) * 1e3
let over_close_mv = (close_max - close_before) * 1e3

* Report
let ring_off_ua = light_iload * 1e6
let ring_load_ma = iring_after * 1e3
echo "ring_off_ua = $&ring_off_ua"
echo "light_dip_mv = $&light_dip_mv"
echo "light_rebound_pct = $&light_rebound_pct"
echo "light_settle_ns = $&light_settle_ns"
echo "ring_load_ma = $&ring_load_ma"
echo "dip_ring_en_mv = $&dip_ring_en_mv"
echo "over_ring_en_mv = $&over_ring_en_mv"
echo "preset_step_ma = $&preset_step_ma"
echo "dip_preset_mv = $&dip_preset_mv"
echo "over_preset_mv = $&over_preset_mv"
echo "dip_close_mv = $&dip_close_mv"
echo "over_close_mv = $&over_close_mv"
.endc
.end
