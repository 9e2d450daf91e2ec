CULVR bandgap vpreset settling into Ci

* Supplies and preset control with 50 ps edges
Vdd vdd18 0 dc {vdd} ac 1
V12 vdd12 0 {vdd12}
Ven en 0 {vdd12}
Vpst pst 0 PWL(0 0 10n 0 10.05n {vdd12})
Rpst pst preset 100

* One bandgap for each starting level
X1 vdd18 0 en 0 vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
X2 vdd18 0 en 0 vref2 vrefp2 vpreset2 vbcml2 ib_ring2 ib_ldo2 bandgap
XMr ib_ring ib_ring vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=5
XMl ib_ldo ib_ldo vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1
XMr2 ib_ring2 ib_ring2 vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=5
XMl2 ib_ldo2 ib_ldo2 vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1

* Integral pumps held off, presetting Ci
Ib1 ii_bias1 0 10u
Ib2 ii_bias2 0 10u
Xlow vdd12 0 0 preset 0 0 ii_bias1 vpreset vi_low cp_int
Xhigh vdd12 0 0 preset 0 0 ii_bias2 vpreset2 vi_high cp_int

* Test currents for output impedance
Iz1 0 vrefp2 dc 0 ac 0
Iz2 0 vpreset2 dc 0 ac 0

.ic v(vi_low)=0.3 v(vi_high)=0.9
.options method=trap
.tran 20p 40n

.control
run

* Compare with the buffer output before the switch closes
meas tran vpreset_v find v(vpreset) at=9.9n
meas tran vpreset2_v find v(vpreset2) at=9.9n
meas tran vi_low_16 find v(vi_low) at=26.05n
meas tran vi_high_16 find v(vi_high) at=26.05n
let vi_err_from_low_mv = abs(vi_low_16 - vpreset_v) * 1e3
let vi_err_from_high_mv = abs(vi_high_16 - vpreset2_v) * 1e3
echo "vi_err_from_low_mv = $&vi_err_from_low_mv"
echo "vi_err_from_high_mv = $&vi_err_from_high_mv"

* Supply rejection and output impedance
ac lin 5 10meg 50meg
let vrefp_rejection_db = db(v(vrefp)[0])
echo "vrefp_rejection_10mhz_db = $&vrefp_rejection_db"
alter @vdd[acmag] = 0
alter @iz1[acmag] = 1
alter @iz2[acmag] = 1
ac lin 5 10meg 50meg
let zrefp = abs(v(vrefp2)[0])
let zpreset = abs(v(vpreset2)[4])
echo "vrefp_zout_10mhz_ohm = $&zrefp"
echo "vpreset_zout_50mhz_ohm = $&zpreset"
.endc
.end
