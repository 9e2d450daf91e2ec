CULVR feedback divider chain, M = 8 to 14, ratio and release from hold

.param mcode=12
.param fring={250e6*mcode}
.param tring={1/fring}
.param b0={(mcode-8) - 2*floor((mcode-8)/2)}
.param b1={floor((mcode-8)/2) - 2*floor((mcode-8)/4)}
.param b2={floor((mcode-8)/4)}

* Supplies and unit tail replica for vbcml
Vdd vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Ibias vdd18 vbcml 100u
XQbias vbcml vbcml ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=1
Xw11 vbcml 0 cparasitic C=50f

* Ring clock at N x 125 MHz, CML levels through 300 Ohm, 30 ps edges
Vclkp sp 0 PULSE({vdd-0.3} {vdd} 0 30p 30p {tring/2-30p} {tring})
Vclkn sn 0 PULSE({vdd} {vdd-0.3} 0 30p 30p {tring/2-30p} {tring})
Rclkp sp in_p 300
Rclkn sn in_n 300

* Program bits from logic inverters
Vb0 b0n 0 {vdd12*(1-b0)}
Vb1 b1n 0 {vdd12*(1-b1)}
Vb2 b2n 0 {vdd12*(1-b2)}
XMn0 p0 b0n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp0 p0 b0n vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMn1 p1 b1n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp1 p1 b1n vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMn2 p2 b2n 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMp2 p2 b2n vdd12 vdd12 sg13_lv_pmos w=1u l=0.13u ng=1 m=1

* Hold from a logic inverter: held from the start, then twice more at
* different points of the feedback period. Releases are 32 and 48 ns apart,
* a whole number of ring cycles for every M, so they meet the ring in the
* same phase and the first edges differ only by the state held.
Vhs hs 0 PWL(0 0 4.25n 0 4.3n {vdd12} 30n {vdd12} 30.05n 0 36.25n 0 36.3n {vdd12}
+ 48n {vdd12} 48.05n 0 52.25n 0 52.3n {vdd12})
XMhn hold hs 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMhp hold hs vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Xwh hold 0 cparasitic C=20f

* Chain as in culvr_clock
Xdiv2 vdd18 0 vbcml hold in_p in_n h_p h_n div2_cml
Xw3 h_p 0 cparasitic C=10f
Xw4 h_n 0 cparasitic C=10f
X1 vdd18 0 vbcml p0 h_p h_n m2_p m2_n o1_p o1_n m1_p m1_n hold div23_cml
X2 vdd18 0 vbcml p1 o1_p o1_n m3_p m3_n o2_p o2_n m2_p m2_n hold div23_cml
Xc2m vdd18 vdd12 0 vbcml o2_p o2_n ck3 vdd12 cml2cmos
Xw15 ck3 0 cparasitic C=10f
X3 vdd12 0 p2 ck3 vdd12 o3 fb hold div23_cmos
Xm2c vdd12 vdd18 0 vbcml fb m3_p m3_n hold cmos2cml
Cm1p m1_p 0 5f
Cm1n m1_n 0 5f
Co3 o3 0 5f

* PFD input: two inverters of flip-flop clock size
XMf1n fb1 fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMf1p fb1 fb vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMf2n fb2 fb1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMf2p fb2 fb1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Xw5 fb 0 cparasitic C=15f

.options method=trap
.control
set num_threads=1
let half = 0.6
let worst = 0
set unit = _ps
foreach m 8 9 10 11 12 13 14
  alterparam mcode = $m
  reset
  let fring = 250e6 * $m
  let nratio = 2 * $m
  tran 10p 61n

  * Count ring cycles in each of two feedback periods
  let err = 0
  foreach k 1 2
    let next = $k + 1
    meas tran ta WHEN v(fb)=half RISE=$k FROM=4.3n
    meas tran tb WHEN v(fb)=half RISE=$&next FROM=4.3n
    let miss = abs(floor((tb - ta) * fring + 0.5) - nratio)
    if miss > err
      let err = miss
    end
  end
  if err > worst
    let worst = err
  end
  echo "ratio_error_m$m = $&err"

  * First feedback edge after each release
  let state = 0
  let early = 1
  let late = 0
  set name = first_edge_m$m
  foreach rel 4.3n 36.3n 52.3n
    let state = state + 1
    meas tran tfirst WHEN v(fb)=half RISE=1 FROM=$rel
    let delay = tfirst - $rel
    if delay < early
      let early = delay
    end
    if delay > late
      let late = delay
    end
    let delay_ps = delay * 1e12
    echo "{$name}_s$&state$unit = $&delay_ps"
  end
  let spread = (late - early) * 1e12
  echo "first_edge_spread_m$m$unit = $&spread"

  * Pulse width and latency in the first counted period
  meas tran ta WHEN v(fb)=half RISE=2 FROM=4.3n
  meas tran tf WHEN v(fb)=half FALL=1 FROM=ta
  let width = (tf - ta) * 1e12
  echo "width_m$m$unit = $&width"
  meas tran t3 WHEN v(ck3)=half CROSS=LAST TO=ta
  meas tran t2 WHEN v(o2_p)=v(o2_n) CROSS=LAST TO=t3
  meas tran t1 WHEN v(o1_p)=v(o1_n) CROSS=LAST TO=t2
  meas tran th WHEN v(h_p)=v(h_n) CROSS=LAST TO=t1
  meas tran t0 WHEN v(in_p)=v(in_n) RISE=LAST TO=th
  let latency = (ta - t0) * 1e12
  echo "latency_m$m$unit = $&latency"
end
echo "ratio_error_max = $&worst"
meas tran i18 AVG i(vdd) FROM=12n TO=28n
meas tran i12 AVG i(vdd12) FROM=12n TO=28n
let idd18 = -i18 * 1000 - 0.1
let idd12 = -i12 * 1000
echo "idd18_chain_ma = $&idd18"
echo "idd12_chain_ma = $&idd12"
.endc
.end
