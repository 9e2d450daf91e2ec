CULVR static phase offset of pfd and pumps at Vi = 0.3, 0.6 and 0.9 V

.include $ROOT/cells/culvr_core.spice
.param early=-50p late=0 vset=0.3 gpull=5m

* Supplies
Vdd18 vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* Controls through 50 ohm, hold released before the first edge
Ven ens 0 {vdd12}
Ren ens en 50
Voff offs 0 0
Roff offs off 50
Vhold holds 0 PWL(0 {vdd12} 0.5n {vdd12} 0.55n 0)
Rhold holds hold 50

* Reference at 125 MHz through a kit buffer
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs refd 50
Xref_drive ref_in refd vdd12 0 sg13g2_buf_2

* Feedback through a kit buffer and its wire
* Cycles 0 to 2 run early and 3 to 4 late.
Vfb fbs 0 PWL(0 0 {1n+early} 0 {1.05n+early} {vdd12} {5n+early} {vdd12} {5.05n+early} 0
+ {9n+early} 0 {9.05n+early} {vdd12} {13n+early} {vdd12} {13.05n+early} 0
+ {17n+early} 0 {17.05n+early} {vdd12} {21n+early} {vdd12} {21.05n+early} 0
+ {25n+late} 0 {25.05n+late} {vdd12} {29n+late} {vdd12} {29.05n+late} 0
+ {33n+late} 0 {33.05n+late} {vdd12} {37n+late} {vdd12} {37.05n+late} 0)
Rfb fbs fbd 50
Xfb_drive fb fbd vdd12 0 sg13g2_buf_2
Xw5 fb 0 cparasitic C=15f

* Bias, regulator, tuning, PFD and both pumps
Xcontrol vdd18 vdd12 0 ref_in fb hold en off en off en en vring vbcml itail_i itail_p
+ up_late dn_late culvr_control

* Load the tails with the ring's mirror inputs
XQDI itail_i itail_i edi 0 npn13G2 Nx=1
XRDI edi 0 0 rppd w=2e-6 l=2.6e-6 m=1 b=0
XQDP itail_p itail_p edp 0 npn13G2 Nx=1
XRDP edp 0 0 rppd w=1e-6 l=3.6e-6 m=1 b=0
Xw11 vbcml 0 cparasitic C=50f

* Hold Vi at its test value for the operating point only
* The pull draws nothing after the first time point. The operating point skips its first
* plain Newton solve (noopiter), because that solve sends the bandgap's bipolar model to
* NaN at some values of Vi and mismatch draws, and gmin stepping then fails from there.
Bpull xcontrol.vi 0 I = {gpull}*(v(xcontrol.vi) - {vset})*(time > 0 ? 0 : 1)

.options method=trap noopiter

.control
* Run once at each Vi, from its own operating point
set names = ( vi03 vi06 vi09 )
set levels = ( 0.3 0.6 0.9 )
set worst = 0
set failed = 0
foreach index 1 2 3
  set name = $names[$index]
  alterparam vset = $levels[$index]
  reset
  tran 10p 41n

  * Measure the Vi change over two early and two late cycles
  let level = 0.5*v(vdd12)[0]
  meas tran v1 FIND v(xcontrol.vi) AT=8.5n
  meas tran v2 FIND v(xcontrol.vi) AT=24.5n
  meas tran v3 FIND v(xcontrol.vi) AT=40.5n

  * Read the phase error at the PFD pins in one cycle of each kind
  meas tran ref1 WHEN v(ref_in)=$&level RISE=2
  meas tran fb1 WHEN v(fb)=$&level RISE=2
  meas tran ref2 WHEN v(ref_in)=$&level RISE=4
  meas tran fb2 WHEN v(fb)=$&level RISE=4

  * Interpolate to zero net charge
  let lag1 = (fb1 - ref1)*1e12
  let lag2 = (fb2 - ref2)*1e12
  let step1 = (v2 - v1)*1e6/2
  let step2 = (v3 - v2)*1e6/2
  let slope = (step2 - step1)/(lag2 - lag1)
  let zero = lag1 - step1/slope
  let offset = abs(zero)
  let vi_mv = v1*1e3
  echo "Vi $&vi_mv mV: lag $&lag1 and $&lag2 ps, Vi step $&step1 and $&step2 uV per cycle"
  echo "slope_{$name}_uv_per_ps = $&slope"
  echo "fb_lag_{$name}_ps = $&zero"
  echo "offset_{$name}_ps = $&offset"
  if slope > 0
    if offset > $worst
      set worst = "$&offset"
    end
  else
    set failed = 1
  end
end

* Report the worst only when Vi rose with feedback lag in every run
if $failed eq 0
  echo "offset_ps = $worst"
else
  echo "Vi does not rise with feedback lag in every run, so no offset is given"
end
.endc
.end
