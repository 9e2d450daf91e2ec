CULVR correction sign of both pumps at the loop filter

.include $ROOT/cells/culvr_core.spice
.param error=200p

* Supplies
Vdd18 vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* Controls through 50 ohm, preset and hold released before the first edge
Ven ens 0 {vdd12}
Ren ens en 50
Voff offs 0 0
Roff offs off 50
Vpreset presets 0 PWL(0 {vdd12} 0.4n {vdd12} 0.45n 0)
Rpreset presets preset 50
Vhold holds 0 PWL(0 {vdd12} 0.5n {vdd12} 0.55n 0)
Rhold holds hold 50

* Reference at 125 MHz through a kit buffer
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs refd 50
Xref_drive ref_in refd vdd12 0 sg13g2_buf_2

* Feedback through a kit buffer and its wire
* Cycles 0 to 2 come late by the error and cycles 3 to 5 early by it.
Vfb fbs 0 PWL(0 0 {1n+error} 0 {1.05n+error} {vdd12} {5n+error} {vdd12} {5.05n+error} 0
+ {9n+error} 0 {9.05n+error} {vdd12} {13n+error} {vdd12} {13.05n+error} 0
+ {17n+error} 0 {17.05n+error} {vdd12} {21n+error} {vdd12} {21.05n+error} 0
+ {25n-error} 0 {25.05n-error} {vdd12} {29n-error} {vdd12} {29.05n-error} 0
+ {33n-error} 0 {33.05n-error} {vdd12} {37n-error} {vdd12} {37.05n-error} 0
+ {41n-error} 0 {41.05n-error} {vdd12} {45n-error} {vdd12} {45.05n-error} 0)
Rfb fbs fbd 50
Xfb_drive fb fbd vdd12 0 sg13g2_buf_2
Xw5 fb 0 cparasitic C=15f

* Bias, regulator, tuning, PFD and both pumps as wired in the core
Xcontrol vdd18 vdd12 0 ref_in fb hold en preset en off en en vring vbcml itail_i itail_p
+ up_late dn_late culvr_control

* Load the tails with the ring's mirror inputs, through ammeters
Vsense_i itail_i ring_i 0
Vsense_p itail_p ring_p 0
XQDI ring_i ring_i edi 0 npn13G2 Nx=1
XRDI edi 0 0 rppd w=2e-6 l=2.6e-6 m=1 b=0
XQDP ring_p ring_p edp 0 npn13G2 Nx=1
XRDP edp 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
Xw11 vbcml 0 cparasitic C=50f

.options method=trap
* Start the held PFD in its held state: with its reset taken from the delayed both signal,
* the operating point at fast failed without it (signoff sim of pump_sign at fast)
.nodeset v(xcontrol.xpfd.reset_n)=0 v(xcontrol.xpfd.up_q)=0 v(xcontrol.xpfd.dn_q)=0
+ v(xcontrol.xpfd.both_n)={vdd12} v(xcontrol.xpfd.both_delay)={vdd12}
+ v(xcontrol.xpfd.both_late)=0 v(xcontrol.xpfd.both_clear)={vdd12}
.tran 10p 48.6n

* Read Vi and the integral tail once a cycle, 0.5 ns before a reference edge
.meas tran vi_start FIND v(xcontrol.vi) AT=8.5n
.meas tran vi_lagged FIND v(xcontrol.vi) AT=24.5n
.meas tran vi_turned FIND v(xcontrol.vi) AT=32.5n
.meas tran vi_led FIND v(xcontrol.vi) AT=48.5n
.meas tran ii_start FIND i(Vsense_i) AT=8.5n
.meas tran ii_lagged FIND i(Vsense_i) AT=24.5n
.meas tran ii_turned FIND i(Vsense_i) AT=32.5n
.meas tran ii_led FIND i(Vsense_i) AT=48.5n

* Average Vp against vrefp, and the proportional tail, over the last cycle of each kind
.meas tran vp_lag AVG v(xcontrol.vp) FROM=16.5n TO=24.5n
.meas tran vp_lead AVG v(xcontrol.vp) FROM=40.5n TO=48.5n
.meas tran vrefp_lag AVG v(xcontrol.vrefp) FROM=16.5n TO=24.5n
.meas tran vrefp_lead AVG v(xcontrol.vrefp) FROM=40.5n TO=48.5n
.meas tran ip_lag AVG i(Vsense_p) FROM=16.5n TO=24.5n
.meas tran ip_lead AVG i(Vsense_p) FROM=40.5n TO=48.5n

* Give each move per cycle, positive in the direction that corrects the error
.meas tran vi_start_mv PARAM='vi_start*1000'
.meas tran vi_rise_lag_mv PARAM='(vi_lagged-vi_start)*500'
.meas tran vi_fall_lead_mv PARAM='(vi_turned-vi_led)*500'
.meas tran itail_i_rise_lag_ua PARAM='(ii_lagged-ii_start)*0.5e6'
.meas tran itail_i_fall_lead_ua PARAM='(ii_turned-ii_led)*0.5e6'
.meas tran vp_rise_lag_mv PARAM='(vp_lag-vrefp_lag)*1000'
.meas tran vp_fall_lead_mv PARAM='(vrefp_lead-vp_lead)*1000'
.meas tran itail_p_step_ua PARAM='(ip_lag-ip_lead)*1e6'
.end
