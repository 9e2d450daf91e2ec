CULVR ldo supply rejection at 10 MHz and load step

* Supply at its ripple trough plus a 20 mV sine
Vdd vdd_dc 0 {vdd - 0.02}
Vrip vdd18 vdd_dc SIN(0 20m 10meg 0.2u)
Ven en 0 {vdd12}

* Bandgap and regulator
X1 vdd18 0 en 0 vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
X2 vdd18 0 en vref ib_ldo vring ldo
XMr ib_ring ib_ring vdd18 vdd18 sg13_hv_pmos w=10u l=1u ng=1 m=1

* Ring load: mirrored nMOS sink and decoupling
Iref 0 nref_in PWL(0 80u)
Rref nref_in nref 100
XMref nref nref 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1
XMload vring nref 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=50
XCring vring 0 cap_cmim w=50u l=50u m=5

.options method=trap
.tran 2n 1.5u

.control
set noaskquit

* Ripple at 2, 4 and 6 mA, taken as the 10 MHz Fourier term over five whole cycles
* so that the slow settling of the loop does not count as ripple.
let transfer_worst = -100
foreach load 40u 80u 120u
  alter @iref[pwl] = [ 0 $load ]
  tran 2n 1.5u
  let ring_sin = v(vring) * sin(2 * pi * 10meg * time)
  let ring_cos = v(vring) * cos(2 * pi * 10meg * time)
  let vdd_sin = v(vdd18) * sin(2 * pi * 10meg * time)
  let vdd_cos = v(vdd18) * cos(2 * pi * 10meg * time)
  meas tran ring_s integ ring_sin from=1.0u to=1.5u
  meas tran ring_c integ ring_cos from=1.0u to=1.5u
  meas tran vdd_s integ vdd_sin from=1.0u to=1.5u
  meas tran vdd_c integ vdd_cos from=1.0u to=1.5u
  let transfer_db = 10 * log10((ring_s^2 + ring_c^2) / (vdd_s^2 + vdd_c^2))
  echo "transfer_$load = $&transfer_db"
  let transfer_worst = max(transfer_worst, transfer_db)
end
let transfer_db = transfer_worst
echo "transfer_db = $&transfer_db"

* Load step from 2 to 6 mA with a 1 ns edge, no ripple
alter @vrip[sin] = [ 0 0 10meg 0 ]
alter @iref[pwl] = [ 0 40u 0.5u 40u 0.501u 120u ]
tran 0.5n 6u
meas tran vring_before find v(vring) at=0.49u
meas tran vring_after find v(vring) at=5.99u
meas tran vring_dip min v(vring) from=0.5u to=6u
meas tran t_dip min_at v(vring) from=0.5u to=6u
let t_from = t_dip
meas tran vring_peak max v(vring) from=$&t_from to=6u
let dip_mv = (vring_after - vring_dip) * 1e3
let step_mv = (vring_before - vring_after) * 1e3
let overshoot_pct = (vring_peak - vring_after) / (vring_after - vring_dip) * 100
let recovery_ns = (t_dip - 0.5u) * 1e9
echo "load_step_dip_mv = $&dip_mv"
echo "load_step_dip_time_ns = $&recovery_ns"
echo "load_step_offset_mv = $&step_mv"
echo "load_step_overshoot_pct = $&overshoot_pct"
.endc
.end
