CULVR ring tail current noise and supply sensitivity at a lock point

* The band that serves 3.0 GHz near Vi = 0.6 V at each corner
.param band_code = {vdd12 < 1.17 ? 4 : (vdd12 > 1.23 ? 7 : 5)}

.include cells/culvr_core.spice

* Supplies
Vdd18 vdd18 0 dc {vdd} ac 0
Vdd12 vdd12 0 {vdd12}
Iinject 0 vring dc 0 ac 0

* Controls from the logic: bias, regulator and ring on, loop open, Vi preset, divider held
Vhigh high 0 {vdd12}
Rbias_en high bias_en 500
Rldo_en high ldo_en 500
Rring_en high ring_en 500
Rpreset high preset 500
Rdiv_hold high div_hold 500
Rfast_start 0 fast_start 500
Rloop_en 0 loop_en 500
Rref_in 0 ref_in 500
Rfb 0 fb 500

* Band code
Vband0 b0 0 {band_code%2 > 0 ? vdd12 : 0}
Vband1 b1 0 {floor(band_code/2)%2 > 0 ? vdd12 : 0}
Vband2 b2 0 {floor(band_code/4)%2 > 0 ? vdd12 : 0}
Vband3 b3 0 {floor(band_code/8)%2 > 0 ? vdd12 : 0}
Rband0 b0 band0 500
Rband1 b1 band1 500
Rband2 b2 band2 500
Rband3 b3 band3 500

* Bias, regulator, tuning and pumps
Xcontrol vdd18 vdd12 0 ref_in fb div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control

* Ring and its buffer, fed through sense sources on the tail inputs
Vsense_i itail_i ring_i 0
Vsense_p itail_p ring_p 0
Xring vring 0 ring_i ring_p band0 band1 band2 band3 ph_p ph_n ring_core
Xbuf vdd18 0 vbcml ph_p ph_n osc_p osc_n vco_buf
Xwire_ph_p ph_p 0 cparasitic C=10f
Xwire_ph_n ph_n 0 cparasitic C=10f
Xwire_vbcml vbcml 0 cparasitic C=50f

* Buffer load: the three CML inputs it drives, as capacitance
Xload_p osc_p 0 cap_cmim w=9u l=9u m=1
Xload_n osc_n 0 cap_cmim w=9u l=9u m=1

* Start the solver at the typical bias point of the bandgap and ring_tune. Without it
* the operating point falls back to a transient run in which the ring oscillates, which
* takes many minutes at the fast corner.
.nodeset v(xcontrol.xbias.ap)=1.03 v(xcontrol.xbias.ar)=1.03 v(xcontrol.xbias.b3)=0.75
+ v(xcontrol.xbias.bp)=0.23 v(xcontrol.xbias.br)=0.23 v(xcontrol.xbias.c3)=0.88
+ v(xcontrol.xbias.crep)=1.52 v(xcontrol.xbias.din)=0.62 v(xcontrol.xbias.dp3)=0.91
+ v(xcontrol.xbias.dp5)=0.94 v(xcontrol.xbias.dr3)=0.91 v(xcontrol.xbias.dr5)=0.96
+ v(xcontrol.xbias.dv2)=1.03 v(xcontrol.xbias.e2)=0.06 v(xcontrol.xbias.erep)=0.19
+ v(xcontrol.xbias.fsb)=1.80 v(xcontrol.xbias.fsg)=0.00 v(xcontrol.xbias.ncg)=0.56
+ v(xcontrol.xbias.nd)=0.56 v(xcontrol.xbias.nl)=0.63 v(xcontrol.xbias.nm)=0.16
+ v(xcontrol.xbias.nn)=0.42 v(xcontrol.xbias.no)=0.16 v(xcontrol.xbias.nr)=0.77
+ v(xcontrol.xbias.nrf)=0.77 v(xcontrol.xbias.ob)=1.80 v(xcontrol.xbias.od)=0.32
+ v(xcontrol.xbias.ot)=0.95 v(xcontrol.xbias.pg)=1.11 v(xcontrol.xbias.pgx)=0.91
+ v(xcontrol.xbias.su)=1.75 v(xcontrol.xbias.tail)=1.06 v(xcontrol.xbias.tap)=0.61
+ v(xcontrol.xbias.vb)=0.73 v(xcontrol.xbias.vbg)=1.20 v(xcontrol.xbias.x)=0.61
+ v(xcontrol.xtune.di1)=1.04 v(xcontrol.xtune.di2)=1.03 v(xcontrol.xtune.dp1)=0.96
+ v(xcontrol.xtune.dp2)=0.96 v(xcontrol.xtune.en_n)=0.00 v(xcontrol.xtune.en_r)=1.50
+ v(xcontrol.xtune.fs_n)=1.50 v(xcontrol.xtune.icopy)=0.42 v(xcontrol.xtune.nc)=1.17
+ v(xcontrol.xtune.ni)=1.08 v(xcontrol.xtune.nn)=1.16 v(xcontrol.xtune.np)=1.17
+ v(xcontrol.xtune.sb)=1.40 v(xcontrol.xtune.sc)=1.40 v(xcontrol.xtune.scc)=1.39
+ v(xcontrol.xtune.si1)=0.59 v(xcontrol.xtune.si2)=0.59 v(xcontrol.xtune.sn)=1.40
+ v(xcontrol.xtune.sp1)=0.61 v(xcontrol.xtune.sp2)=0.61 v(xcontrol.xtune.svi)=1.02
+ v(xcontrol.xtune.svp)=1.02 v(xcontrol.xtune.svr)=1.02 v(xcontrol.xtune.vbc)=0.78
+ v(xcontrol.xtune.vbcf)=0.78 v(xcontrol.xtune.vbn)=0.39 v(xcontrol.xtune.vbnf)=0.39
+ v(xcontrol.xtune.vbs)=0.43 v(xcontrol.xtune.vcas)=0.57 v(xcontrol.xtune.vcb)=1.04

* Sum of the ring's tails, which mirror each input eight times
Htail_i tail_half 0 Vsense_i 8
Htail_p tail_sum tail_half Vsense_p 8

.control
* Use the sparse solver because KLU gives wrong .noise results
option sparse

op
let tail_a = 8 * (i(Vsense_i) + i(Vsense_p))
let tail_current_ma = tail_a * 1e3
set tail_amp = $&tail_a
let vring_v = v(vring)
let vi_v = v(xcontrol.vi)
echo "tail_current_ma = $&tail_current_ma"
echo "vring_v = $&vring_v"
echo "vi_v = $&vi_v"

* Tail current noise
echo "running .noise of the tail current"
noise v(tail_sum) Vdd18 lin 10 1meg 10meg
setplot noise1
let tail_noise_1mhz_pa = onoise_spectrum[0] * 1e12
let tail_noise_5mhz_pa = onoise_spectrum[4] * 1e12
let tail_noise_10mhz_pa = onoise_spectrum[9] * 1e12
echo "tail_noise_1mhz_pa = $&tail_noise_1mhz_pa"
echo "tail_noise_5mhz_pa = $&tail_noise_5mhz_pa"
echo "tail_noise_10mhz_pa = $&tail_noise_10mhz_pa"

* Tail current against vring, driven through the LDO output
echo "running ac against vring"
alter @Iinject[acmag] = 1
ac dec 1 1k 10meg
let vring_pct = 100 * abs(v(tail_sum)) / abs(v(vring)) / $tail_amp
let tail_vring_1khz_pct_per_v = vring_pct[0]
let tail_vring_pct_per_v = vring_pct[4]
echo "tail_vring_1khz_pct_per_v = $&tail_vring_1khz_pct_per_v"
echo "tail_vring_pct_per_v = $&tail_vring_pct_per_v"

* Tail current against vdd18, through the bandgap and LDO
echo "running ac against vdd18"
alter @Iinject[acmag] = 0
alter @Vdd18[acmag] = 1
ac dec 1 1k 10meg
let vdd18_pct = 100 * abs(v(tail_sum)) / $tail_amp
let tail_vdd18_1khz_pct_per_v = vdd18_pct[0]
let tail_vdd18_pct_per_v = vdd18_pct[4]
echo "tail_vdd18_1khz_pct_per_v = $&tail_vdd18_1khz_pct_per_v"
echo "tail_vdd18_pct_per_v = $&tail_vdd18_pct_per_v"
.endc
.end
