CULVR static phase offset of pfd and cp_int

.param err=0

* Supply the pumps
Vdd12 vdd12 0 {vdd12}
Ip ip_bias 0 20u
Ii ii_bias 0 10u

* Take vrefp and vpreset from the bandgap
Vdd18 vdd18 0 {vdd}
Xbias vdd18 0 en 0 vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
Xring_load ib_ring ib_ring vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1
Xldo_load ib_ldo ib_ldo vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1
Xcml_load vbcml vbcml ecml 0 npn13G2 Nx=1
Xcml_res ecml 0 0 rppd w=1e-6 l=7e-6 m=1 b=0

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

* Hold Vi at mid-range, so the source current is the pump charge
Vvi vi 0 0.6

Xpfd vdd12 0 ref_in fb hold up dn up_late dn_late pfd
Xint vdd12 0 en preset up dn ii_bias vpreset vi cp_int
Xprop vdd12 0 en up dn ip_bias vrefp vp cp_prop
Cwire_up up 0 5f
Cwire_dn dn 0 5f
.ic v(vp)=0.6

.options method=trap

.control
* Measure net charge per cycle at two phase errors
set errors = ( -20e-12 20e-12 )
set charges = ( )
foreach point $errors
  alterparam err = $point
  reset
  tran 10p 49n
  meas tran charge INTEG i(vvi) FROM=33n TO=49n
  let fc = charge*1e15/2
  echo "phase error $point s: $&fc fC per cycle"
  set charges = ( $charges "$&fc" )
end

* Interpolate to zero net charge
let q1 = $charges[1]
let q2 = $charges[2]
let zero = -20 - q1*40/(q2 - q1)
let offset_ps = abs(zero)
let gain = (q2 - q1)/40
echo "charge_gain_fc_per_ps = $&gain"
echo "offset_ps = $&offset_ps"
.endc
.end
