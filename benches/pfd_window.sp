CULVR pfd lock window against phase error

.param rbuf=100 err=0
.param vhigh={vdd12}

* Supply the pumps and the 0.6 V lines
Vdd12 vdd12 0 {vdd12}
Ip ip_bias 0 20u
Ii ii_bias 0 10u
Vmid mid 0 0.6
Rrefp mid vrefp {rbuf}
Rpre mid vpreset {rbuf}

* Drive reference and feedback through 50 ohm
* The first two feedback edges come err late; edges 3 to 10 carry the fixed
* sequence +200, 0, -200, +20, -20, +100, -100 and 0 ps for the cycle check.
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs ref_in 50
Vfb fbs 0 PWL(0 0
+ {1n+err} 0 {1.05n+err} {vhigh} {5n+err} {vhigh} {5.05n+err} 0
+ {9n+err} 0 {9.05n+err} {vhigh} {13n+err} {vhigh} {13.05n+err} 0
+ 17.2n 0 17.25n {vhigh} 21.2n {vhigh} 21.25n 0
+ 25n 0 25.05n {vhigh} 29n {vhigh} 29.05n 0
+ 32.8n 0 32.85n {vhigh} 36.8n {vhigh} 36.85n 0
+ 41.02n 0 41.07n {vhigh} 45.02n {vhigh} 45.07n 0
+ 48.98n 0 49.03n {vhigh} 52.98n {vhigh} 53.03n 0
+ 57.1n 0 57.15n {vhigh} 61.1n {vhigh} 61.15n 0
+ 64.9n 0 64.95n {vhigh} 68.9n {vhigh} 68.95n 0
+ 73n 0 73.05n {vhigh} 77n {vhigh} 77.05n 0)
Rfb fbs fb 50
Vhold holds 0 0
Rhold holds hold 50
Ven ens 0 {vdd12}
Ren ens en 50
Vpst psts 0 0
Rpst psts preset 50

Xpfd vdd12 0 ref_in fb hold up dn up_late dn_late pfd

* Load with both pumps
Xprop vdd12 0 en up dn ip_bias vrefp vp cp_prop
Xint vdd12 0 en preset up dn ii_bias vpreset vi cp_int
Cwire_up up 0 5f
Cwire_dn dn 0 5f
.ic v(vi)=0.6 v(vp)=0.6

.options method=trap

.control
* Check the ends and the centre of the sweep
set flags = 0
foreach point -500e-12 0 500e-12
  alterparam err = $point
  reset
  tran 20p 16n
  meas tran up_flag FIND v(up_late) AT=15.5n
  meas tran dn_flag FIND v(dn_late) AT=15.5n
  echo "point $point: up_late $&up_flag dn_late $&dn_flag"
  let count = $flags + (up_flag gt 0.6) + (dn_flag gt 0.6)
  set flags = "$&count"
end
echo "flags_end_center = $flags"

* Bisect the lag edge, where up_late sets
set low = 0
set high = 160e-12
repeat 6
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam err = $mid
  reset
  tran 20p 16n
  meas tran up_flag FIND v(up_late) AT=15.5n
  if up_flag gt 0.6
    set high = $mid
  else
    set low = $mid
  end
end
let window = 1e12*($low + $high)/2
echo "window_lag_ps = $&window"

* Bisect the lead edge, where dn_late sets
set low = 0
set high = 160e-12
repeat 6
  let mid = ($low + $high)/2
  set mid = "$&mid"
  let lead = -$mid
  alterparam err = $&lead
  reset
  tran 20p 16n
  meas tran dn_flag FIND v(dn_late) AT=15.5n
  if dn_flag gt 0.6
    set high = $mid
  else
    set low = $mid
  end
end
let window = 1e12*($low + $high)/2
echo "window_lead_ps = $&window"

* Run the sequence and read both flags at the end of each cycle
alterparam err = 0
reset
tran 20p 81n
set errors = ( 200 0 -200 20 -20 100 -100 0 )
let mistakes = 0
let cycle = 0
foreach error $errors
  let cycle = cycle + 1
  let at = 16.5e-9 + cycle*8e-9
  meas tran up_flag FIND v(up_late) AT=$&at
  meas tran dn_flag FIND v(dn_late) AT=$&at
  let up_want = $error gt 50
  let dn_want = $error lt -50
  let up_got = up_flag gt 0.6
  let dn_got = dn_flag gt 0.6
  echo "cycle $&cycle, error $error ps: up_late $&up_got dn_late $&dn_got"
  let mistakes = mistakes + (up_got ne up_want) + (dn_got ne dn_want)
end
echo "flag_mistakes = $&mistakes"
.endc
.end
