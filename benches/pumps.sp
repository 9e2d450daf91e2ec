CULVR static phase offset of pfd and pumps at Vi = 0.3, 0.6 and 0.9 V

.include $ROOT/cells/culvr_core.spice
.param vset=0.3 gpull=5m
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

* Reference at 125 MHz through a kit buffer
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs refd 50
Xref_drive ref_in refd vdd12 0 sg13g2_buf_2

* Feedback through a kit buffer and its wire
* Cycle 0 settles the pumps, and cycles 1 to 9 step the feedback source from 40 ps early to
* 40 ps late in 10 ps. The feedback's buffer and wire delay it about 25 ps more than the
* reference at the PFD's pins, so the pins see about 15 ps early to 65 ps late. A first run
* from 45 ps early to 36 ps late at the pins (typical, mismatch sample 1) found the zero
* 4 ps early at Vi = 0.9 V and 17 ps late at 0.6 V, and none yet at 0.3 V.
Vfb fbs 0 PWL(0 0 {1n+lag0} 0 {1.05n+lag0} {vdd12} {5n+lag0} {vdd12} {5.05n+lag0} 0
+ {9n+lag1} 0 {9.05n+lag1} {vdd12} {13n+lag1} {vdd12} {13.05n+lag1} 0
+ {17n+lag2} 0 {17.05n+lag2} {vdd12} {21n+lag2} {vdd12} {21.05n+lag2} 0
+ {25n+lag3} 0 {25.05n+lag3} {vdd12} {29n+lag3} {vdd12} {29.05n+lag3} 0
+ {33n+lag4} 0 {33.05n+lag4} {vdd12} {37n+lag4} {vdd12} {37.05n+lag4} 0
+ {41n+lag5} 0 {41.05n+lag5} {vdd12} {45n+lag5} {vdd12} {45.05n+lag5} 0
+ {49n+lag6} 0 {49.05n+lag6} {vdd12} {53n+lag6} {vdd12} {53.05n+lag6} 0
+ {57n+lag7} 0 {57.05n+lag7} {vdd12} {61n+lag7} {vdd12} {61.05n+lag7} 0
+ {65n+lag8} 0 {65.05n+lag8} {vdd12} {69n+lag8} {vdd12} {69.05n+lag8} 0
+ {73n+lag9} 0 {73.05n+lag9} {vdd12} {77n+lag9} {vdd12} {77.05n+lag9} 0)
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
* benches/offset.py reads each run's edges and Vi, and finds the zero of the net charge
* against the phase error by bisection.
set names = ( vi03 vi06 vi09 )
set levels = ( 0.3 0.6 0.9 )
foreach index 1 2 3
  set name = $names[$index]
  alterparam vset = $levels[$index]
  reset
  tran 10p 80.8n
  wrdata pumps_{$name}.dat v(ref_in) v(fb) v(xcontrol.vi) v(vdd12)
end
.endc
.end
