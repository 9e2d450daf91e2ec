CULVR feedback divider chain, M = 8 to 14

.param fin=1.75e9 mcode=8
.param tin={1/fin}
.param b0={(mcode-8) - 2*floor((mcode-8)/2)}
.param b1={floor((mcode-8)/2) - 2*floor((mcode-8)/4)}
.param b2={floor((mcode-8)/4)}

* Supplies and unit tail replica for vbcml
Vdd vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Ibias vdd18 vbcml 100u
XQbias vbcml vbcml ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=1

* div2_cml output through 1 kOhm, 40 ps edges
Vclkp sp 0 PULSE(1.5 1.8 0 40p 40p {tin/2-40p} {tin})
Vclkn sn 0 PULSE(1.8 1.5 0 40p 40p {tin/2-40p} {tin})
Rclkp sp in_p 1k
Rclkn sn in_n 1k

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

* Chain
X1 vdd18 0 vbcml p0 in_p in_n m2_p m2_n o1_p o1_n m1_p m1_n 0 div23_cml
X2 vdd18 0 vbcml p1 o1_p o1_n m3_p m3_n o2_p o2_n m2_p m2_n 0 div23_cml
Xc2m vdd18 vdd12 0 vbcml o2_p o2_n ck3 vdd12 cml2cmos
X3 vdd12 0 p2 ck3 vdd12 o3 fb 0 div23_cmos
Xm2c vdd12 vdd18 0 vbcml fb m3_p m3_n 0 cmos2cml
Cm1p m1_p 0 5f
Cm1n m1_n 0 5f
Co3 o3 0 5f

* PFD input: two inverters of flip-flop clock size
XMf1n fb1 fb 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMf1p fb1 fb vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMf2n fb2 fb1 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMf2p fb2 fb1 vdd12 vdd12 sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
Cfb fb 0 10f

.options method=trap
.control
set num_threads=1
let half = 0.6
set unit = _ps
foreach run 1 2
  if $run = 1
    let fin = 1.75e9
    set codes = ( 8 9 10 11 12 13 14 )
  else
    let fin = 1.0e9
    set codes = ( 8 14 )
  end
  alterparam fin = $&fin
  foreach m $codes
    alterparam mcode = $m
    reset
    let tstep = 10p
    let tstop = (7 * $m + 3.3) / fin
    tran $&tstep $&tstop
    meas tran ta WHEN v(fb)=half RISE=3
    meas tran tb WHEN v(fb)=half RISE=6
    meas tran tf WHEN v(fb)=half FALL=1 FROM=ta
    let ratio = (tb - ta) * fin / 3
    let width = (tf - ta) * 1e12
    meas tran t3 WHEN v(ck3)=half CROSS=LAST TO=ta
    meas tran t2 WHEN v(o2_p)=v(o2_n) CROSS=LAST TO=t3
    meas tran t1 WHEN v(o1_p)=v(o1_n) CROSS=LAST TO=t2
    meas tran t0 WHEN v(in_p)=v(in_n) CROSS=LAST TO=t1
    let latency = (ta - t0) * 1e12
    if $run = 1
      echo "ratio_m$m = $&ratio"
      echo "width_m$m$unit = $&width"
      echo "latency_m$m$unit = $&latency"
    else
      echo "ratio_1g_m$m = $&ratio"
      echo "width_1g_m$m$unit = $&width"
      echo "latency_1g_m$m$unit = $&latency"
    end
  end
end
meas tran i18 AVG i(vdd) FROM=ta TO=tb
meas tran i12 AVG i(vdd12) FROM=ta TO=tb
let idd18 = -i18 * 1000
let idd12 = -i12 * 1000
echo "idd18_chain_ma = $&idd18"
echo "idd12_chain_ma = $&idd12"
.endc
.end
