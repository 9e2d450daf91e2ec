CULVR vco_buf with its three loads

* Supplies and CML tail bias
Vdd vdd18 0 {vdd}
Ibias vdd18 vbcml 1m
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=10
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=10
Ven en 0 {vdd12}
Vrst restart 0 0

* Ring-tap-like source at vring levels, buffer, and its loads
.subckt buf_case vdd18 vbcml en restart out_p out_n params: freq=1e9
.param period={1/freq} half={0.5/freq-50e-12}
Vp src_p 0 PULSE(1.2 1.5 0 50p 50p {half} {period})
Vn src_n 0 PULSE(1.5 1.2 0 50p 50p {half} {period})
Rp src_p in_p 200
Rn src_n in_n 200
Vsupply vdd18 vdd_dut 0
Xdut vdd_dut 0 vbcml in_p in_n out_p out_n vco_buf
Xout vdd18 0 vbcml out_p out_n clk_p clk_n outbuf_cml
Xwp clk_p 0 cparasitic C=30f
Xwn clk_n 0 cparasitic C=30f
Clp clk_p 0 100f
Cln clk_n 0 100f
Xdiv2 vdd18 0 vbcml restart out_p out_n d2_p d2_n div2_cml
Xq1 l2_n d2_p l2_t 0 npn13G2 Nx=1
Xq2 l2_p d2_n l2_t 0 npn13G2 Nx=1
Xqt l2_t vbcml l2_e 0 npn13G2 Nx=6
Xrt l2_e 0 0 rppd w=1e-6 l=7e-6 b=0 m=6
Xrp vdd18 l2_p 0 rppd w=1e-6 l=1.7e-6 b=0 m=1
Xrn vdd18 l2_n 0 rppd w=1e-6 l=1.7e-6 b=0 m=1
Xdiv4 vdd18 0 vbcml en out_p out_n d4_p d4_n div4_cml
Xq3 l4_n d4_p l4_t 0 npn13G2 Nx=1
Xq4 l4_p d4_n l4_t 0 npn13G2 Nx=1
Xqt4 l4_t vbcml l4_e 0 npn13G2 Nx=3
Xrt4 l4_e 0 0 rppd w=1e-6 l=7e-6 b=0 m=3
Xrp4 vdd18 l4_p 0 rppd w=1e-6 l=3.6e-6 b=0 m=1
Xrn4 vdd18 l4_n 0 rppd w=1e-6 l=3.6e-6 b=0 m=1
.ends

X35 vdd18 vbcml en restart o35p o35n buf_case freq=3.5e9
X50 vdd18 vbcml en restart o50p o50n buf_case freq=5.0e9

.options method=trap
.control
set num_threads=1
tran 4p 4n
foreach case 35 50
  meas tran high MAX v(o{$case}p) FROM=2n TO=4n
  meas tran low MIN v(o{$case}p) FROM=2n TO=4n
  let swing = (high - low) * 1000
  echo "swing_mv_$case = $&swing"
  let d = v(o{$case}p) - v(o{$case}n)
  meas tran dmax MAX d FROM=2n TO=4n
  meas tran dmin MIN d FROM=2n TO=4n
  let lo20 = dmin + 0.2 * (dmax - dmin)
  let hi80 = dmin + 0.8 * (dmax - dmin)
  meas tran t20 WHEN d=$&lo20 RISE=1 FROM=2n
  meas tran t80 WHEN d=$&hi80 RISE=1 FROM=2n
  let rise = (t80 - t20) * 1e12
  echo "rise_ps_$case = $&rise"
  let d2 = v(x{$case}.d2_p) - v(x{$case}.d2_n)
  meas tran d2_first WHEN d2=0 RISE=1 FROM=2n
  meas tran d2_second WHEN d2=0 RISE=2 FROM=2n
  let ratio = 1 / (d2_second - d2_first) / ($case * 1e8)
  echo "div2_ratio_$case = $&ratio"
end
meas tran idd AVG i(v.x35.vsupply) FROM=2n TO=4n
let current = idd * 1000
echo "block_current_ma = $&current"
.endc
.end
