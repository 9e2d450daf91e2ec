CULVR bandgap start-up and bias settling

* Supply up first, then en with fast_start held for 256 reference cycles
Vdd vdd18 0 PWL(0 0 1u {vdd})
Vring vring 0 1.5
Ven enr 0 PWL(0 0 1.5u 0 1.50005u {vdd12})
Ren enr en 200
Vfs fsr 0 PWL(0 {vdd12} 3.55u {vdd12} 3.55005u 0)
Rfs fsr fast_start 200

* Bandgap with fast start, and a copy without it
X1 vdd18 0 en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
X2 vdd18 0 en 0 vref2 vrefp2 vpreset2 vbcml2 ib_ring2 ib_ldo2 bandgap

* Receiving diodes on the bias pins, ib_ring's as ring_tune holds it
Vmr ring_pin ib_ring 0
XMr ring_pin ring_pin ring_s vring sg13_lv_pmos w=40u l=2u ng=5 m=1
XRr vring ring_s 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
Vmr2 ring_pin2 ib_ring2 0
XMr2 ring_pin2 ring_pin2 ring_s2 vring sg13_lv_pmos w=40u l=2u ng=5 m=1
XRr2 vring ring_s2 0 rppd w=1e-6 l=7.42e-6 m=1 b=0
Vml ldo_pin ib_ldo 0
XMl ldo_pin ldo_pin vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1
XMl2 ib_ldo2 ib_ldo2 vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1

* CML tails on vbcml: one probed unit and 80 more
Vcol col 0 1.0
Vtail col tail_c 0
XQt tail_c vbcml tail_e 0 npn13G2 Nx=1
XRt tail_e 0 0 rppd w=1u l=7u m=1 b=0
XQb vdd18 vbcml bank_e 0 npn13G2 Nx=1 m=80
XRb bank_e 0 0 rppd w=1u l=7u m=80 b=0
XQb2 vdd18 vbcml2 bank_e2 0 npn13G2 Nx=1 m=80
XRb2 bank_e2 0 0 rppd w=1u l=7u m=80 b=0

* Pump return loads on vrefp
Rp vp vrefp 10k
XCp vp 0 cap_cmim w=18u l=18u m=1
Rp2 vp2 vrefp2 10k
XCp2 vp2 0 cap_cmim w=18u l=18u m=1

.options method=trap
.tran 10n 30u

.control
run
let iring = i(Vmr)
let iring2 = i(Vmr2)
meas tran iring_final find iring at=29.9u
meas tran iring2_final find iring2 at=29.9u
let err = abs(iring/iring_final - 1)
let err2 = abs(iring2/iring2_final - 1)
meas tran settle_fast when err=1e-3 cross=last
meas tran settle_slow when err2=1e-3 cross=last
let vref_v = v(vref)
meas tran vref_v find v(vref) at=29.9u
meas tran vrefp_v find v(vrefp) at=29.9u
meas tran vpreset_v find v(vpreset) at=29.9u
meas tran vbcml_v find v(vbcml) at=29.9u
meas tran itail_a find i(Vtail) at=29.9u
meas tran ildo_a find i(Vml) at=29.9u
meas tran idd_a find i(Vdd) at=29.9u
echo "vref_v = $&vref_v"
echo "vrefp_v = $&vrefp_v"
echo "vpreset_v = $&vpreset_v"
echo "vbcml_v = $&vbcml_v"
let tail_ua = itail_a*1e6
let ib_ring_ua = iring_final*1e6
let ib_ldo_ua = ildo_a*1e6
let settle_fast_us = (settle_fast - 3.55u) * 1e6
let settle_slow_us = (settle_slow - 1.5u) * 1e6
echo "unit_tail_ua = $&tail_ua"
echo "ib_ring_ua = $&ib_ring_ua"
echo "ib_ldo_ua = $&ib_ldo_ua"
echo "ib_ring_settle_after_release_us = $&settle_fast_us"
echo "ib_ring_settle_without_fast_start_us = $&settle_slow_us"

* Drains of the lv nMOS followers, which the kit limits to 1.6 V from drain to bulk
meas tran vd_p3 find v(x1.dp3) at=29.9u
meas tran vd_r3 find v(x1.dr3) at=29.9u
meas tran vd_p5 find v(x1.dp5) at=29.9u
meas tran vd_r5 find v(x1.dr5) at=29.9u
meas tran vd_v2 find v(x1.dv2) at=29.9u
let drains = vector(5)
let drains[0] = vd_p3
let drains[1] = vd_r3
let drains[2] = vd_p5
let drains[3] = vd_r5
let drains[4] = vd_v2
let lv_drain_max_v = vecmax(drains)
echo "lv_drain_max_v = $&lv_drain_max_v"
.endc
.end
