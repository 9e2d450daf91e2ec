CULVR static phase offset of pfd and pumps at Vi = 0.3, 0.6 and 0.9 V, feedback from the divider

.include $ROOT/cells/culvr_core.spice
.param vset=0.3 gpull=5m
.param fbfirst=10n refdrive=35p
.param lag0=-40p lag1=-40p lag2=-30p lag3=-20p lag4=-10p lag5=0 lag6=10p lag7=20p
.param lag8=30p lag9=40p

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

* Program cell 3 to divide by 3 through 1 kOhm
Vm2 m2s 0 {vdd12}
Rm2 m2s m2 1k

* Cell 3's clock at 375 MHz from a kit buffer, as cml2cmos gives it at N = 24
Vclk clks 0 PULSE(0 {vdd12} 0 50p 50p {1/0.75e9-50p} {1/0.375e9})
Rclk clks clkd 50
Xclk_drive out2 clkd vdd12 0 sg13g2_buf_2

* End of the feedback divider as in culvr_clock, with its wire loads
* The return's outputs carry cell 2's modulus input and its wire.
Xcell3 vdd12 0 m2 out2 vdd12 out3 fb hold div23_cmos
Xlevel3 vdd12 vdd18 0 vbcml fb mod3_p mod3_n hold cmos2cml
Xw15 out2 0 cparasitic C=10f
Xw5 fb 0 cparasitic C=15f
Xw18 mod3_p 0 cparasitic C=10f
Xw19 mod3_n 0 cparasitic C=10f

* Reference at 125 MHz through a kit buffer
* Cycle 0 settles the pumps, and cycles 1 to 9 step the reference from 40 ps late to 40 ps
* early against the feedback in 10 ps. The control block measures the first feedback edge
* (fbfirst) and the buffer's delay (refdrive) in a short run first, and the reference
* edges are placed from them, so that the pins see these lags.
Vref refs 0 PWL(0 0 {fbfirst-refdrive-lag0-25p} 0 {fbfirst-refdrive-lag0+25p} {vdd12}
+ {fbfirst-refdrive-lag0+3.975n} {vdd12} {fbfirst-refdrive-lag0+4.025n} 0
+ {fbfirst-refdrive-lag1+7.975n} 0 {fbfirst-refdrive-lag1+8.025n} {vdd12}
+ {fbfirst-refdrive-lag1+11.975n} {vdd12} {fbfirst-refdrive-lag1+12.025n} 0
+ {fbfirst-refdrive-lag2+15.975n} 0 {fbfirst-refdrive-lag2+16.025n} {vdd12}
+ {fbfirst-refdrive-lag2+19.975n} {vdd12} {fbfirst-refdrive-lag2+20.025n} 0
+ {fbfirst-refdrive-lag3+23.975n} 0 {fbfirst-refdrive-lag3+24.025n} {vdd12}
+ {fbfirst-refdrive-lag3+27.975n} {vdd12} {fbfirst-refdrive-lag3+28.025n} 0
+ {fbfirst-refdrive-lag4+31.975n} 0 {fbfirst-refdrive-lag4+32.025n} {vdd12}
+ {fbfirst-refdrive-lag4+35.975n} {vdd12} {fbfirst-refdrive-lag4+36.025n} 0
+ {fbfirst-refdrive-lag5+39.975n} 0 {fbfirst-refdrive-lag5+40.025n} {vdd12}
+ {fbfirst-refdrive-lag5+43.975n} {vdd12} {fbfirst-refdrive-lag5+44.025n} 0
+ {fbfirst-refdrive-lag6+47.975n} 0 {fbfirst-refdrive-lag6+48.025n} {vdd12}
+ {fbfirst-refdrive-lag6+51.975n} {vdd12} {fbfirst-refdrive-lag6+52.025n} 0
+ {fbfirst-refdrive-lag7+55.975n} 0 {fbfirst-refdrive-lag7+56.025n} {vdd12}
+ {fbfirst-refdrive-lag7+59.975n} {vdd12} {fbfirst-refdrive-lag7+60.025n} 0
+ {fbfirst-refdrive-lag8+63.975n} 0 {fbfirst-refdrive-lag8+64.025n} {vdd12}
+ {fbfirst-refdrive-lag8+67.975n} {vdd12} {fbfirst-refdrive-lag8+68.025n} 0
+ {fbfirst-refdrive-lag9+71.975n} 0 {fbfirst-refdrive-lag9+72.025n} {vdd12}
+ {fbfirst-refdrive-lag9+75.975n} {vdd12} {fbfirst-refdrive-lag9+76.025n} 0)
Rref refs refd 50
Xref_drive ref_in refd vdd12 0 sg13g2_buf_2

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
* Find the first feedback edge and the reference buffer's delay in a short run
* Neither depends on Vi, so one run serves all three levels.
tran 10p 14n
meas tran supply FIND v(vdd12) AT=1n
let half = supply / 2
meas tran fbedge WHEN v(fb)=half RISE=1 FROM=2n
meas tran refsource WHEN v(refs)=half RISE=1
meas tran refpin WHEN v(ref_in)=half RISE=1
let drive = refpin - refsource
let stop = fbedge + 79.6n
set stop = $&stop
alterparam fbfirst = $&fbedge
alterparam refdrive = $&drive

* Run once at each Vi, from its own operating point
* benches/offset.py reads each run's edges and Vi, and finds the zero of the net charge
* against the phase error by bisection.
set names = ( vi03 vi06 vi09 )
set levels = ( 0.3 0.6 0.9 )
foreach index 1 2 3
  set name = $names[$index]
  alterparam vset = $levels[$index]
  reset
  tran 10p $stop
  wrdata pumps_{$name}.dat v(ref_in) v(fb) v(xcontrol.vi) v(vdd12)
end
.endc
.end
