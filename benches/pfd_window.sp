CULVR pfd lock window against phase error

.param rbuf=100 err=0

* Supply the pumps and the 0.6 V lines
Vdd12 vdd12 0 {vdd12}
Ip ip_bias 0 20u
Ii ii_bias 0 10u
Vmid mid 0 0.6
Rrefp mid vrefp {rbuf}
Rpre mid vpreset {rbuf}

* Drive reference and feedback through 50 ohm, feedback late by err
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs ref_in 50
Vfb fbs 0 PULSE(0 {vdd12} {1n+err} 50p 50p 3.95n 8n)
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
.endc
.end
