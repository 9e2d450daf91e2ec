CULVR div23_cml divide by 2 and by 3 at 2.2 GHz

.param fin=2.2e9 pbit=0
.param tin={1/fin}

* Supplies and unit tail replica for vbcml
Vdd vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Ibias vdd18 vbcml 100u
XQbias vbcml vbcml ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=1

* CML clock through 1 kOhm, 40 ps edges
Vclkp sp 0 PULSE(1.5 1.8 0 40p 40p {tin/2-40p} {tin})
Vclkn sn 0 PULSE(1.8 1.5 0 40p 40p {tin/2-40p} {tin})
Rclkp sp in_p 1k
Rclkn sn in_n 1k

* Program bit from a logic inverter, mod_in held high
Vpin pb 0 {vdd12*(1-pbit)}
XMpn p pb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMpp p pb vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Vmin vmn 0 1.5
Rmip vdd18 mi_p 1k
Rmin vmn mi_n 1k

Xdut vdd18 0 vbcml p in_p in_n mi_p mi_n out_p out_n mo_p mo_n 0 div23_cml

* Next cell as the load
Xnext vdd18 0 vbcml 0 out_p out_n mi_p mi_n n_p n_n nmo_p nmo_n 0 div23_cml
Cmop mo_p 0 5f
Cmon mo_n 0 5f

.options method=trap
.control
set num_threads=1
let fin = 2.2e9
foreach bit 0 1
  alterparam pbit=$bit
  reset
  tran 9p 25n
  meas tran t1 WHEN v(out_p)=v(out_n) RISE=6
  meas tran t2 WHEN v(out_p)=v(out_n) RISE=16
  let ratio = (t2 - t1) * fin / 10
  echo "ratio_p$bit = $&ratio"
  meas tran tout WHEN v(out_p)=v(out_n) RISE=12
  meas tran tck WHEN v(in_p)=v(in_n) RISE=LAST TO=tout
  let delay = (tout - tck) * 1e12
  if $bit = 0
    echo "clk_to_out_p0_ps = $&delay"
  else
    echo "clk_to_out_p1_ps = $&delay"
  end
  meas tran high_p MAX v(out_p) FROM=15n
  meas tran low_p MIN v(out_p) FROM=15n
  let sw = (high_p - low_p) * 1000
  if $bit = 0
    echo "swing_p0_mv = $&sw"
  else
    echo "swing_p1_mv = $&sw"
  end
end
meas tran idd_a AVG i(vdd) FROM=15n TO=25n
let cur = -idd_a * 1000 / 2
echo "idd_cell_ma = $&cur"
.endc
.end
