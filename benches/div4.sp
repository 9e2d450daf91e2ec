CULVR div4_cml input sweep and enable

* Supplies and CML tail bias
Vdd vdd18 0 {vdd}
Ibias vdd18 vbcml 1m
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=10
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=10
Ven on 0 {vdd12}
Voff off 0 0

* Divider between a CML source and a copy of the cml2cmos input pair
.subckt div4_case vdd18 vbcml en out_p out_n params: freq=1e9
.param period={1/freq} half={0.5/freq-30e-12}
Vp src_p 0 PULSE({vdd-0.3} {vdd} 0 30p 30p {half} {period})
Vn src_n 0 PULSE({vdd} {vdd-0.3} 0 30p 30p {half} {period})
Rp src_p in_p 300
Rn src_n in_n 300
Vsupply vdd18 vdd_dut 0
Xdut vdd_dut 0 vbcml en in_p in_n out_p out_n div4_cml
Xwp out_p 0 cparasitic C=10f
Xwn out_n 0 cparasitic C=10f
Xq1 load_n out_p load_t 0 npn13G2 Nx=1
Xq2 load_p out_n load_t 0 npn13G2 Nx=1
Xqt load_t vbcml load_e 0 npn13G2 Nx=3
Xrt load_e 0 0 rppd w=1e-6 l=7e-6 b=0 m=3
Xrp vdd18 load_p 0 rppd w=1e-6 l=3.6e-6 b=0 m=1
Xrn vdd18 load_n 0 rppd w=1e-6 l=3.6e-6 b=0 m=1
.ends

* Sweep copies, enabled
X20 vdd18 vbcml on o20p o20n div4_case freq=2.0e9
X35 vdd18 vbcml on o35p o35n div4_case freq=3.5e9
X50 vdd18 vbcml on o50p o50n div4_case freq=5.0e9
X60 vdd18 vbcml on o60p o60n div4_case freq=6.0e9
X70 vdd18 vbcml on o70p o70n div4_case freq=7.0e9
X80 vdd18 vbcml on o80p o80n div4_case freq=8.0e9
X90 vdd18 vbcml on o90p o90n div4_case freq=9.0e9

* Disabled copy for the off current
Xdis vdd18 vbcml off odp odn div4_case freq=5.0e9

.options method=trap
.control
set num_threads=1
tran 2p 10n
let n = length(time)
let inside = (time[0,n-2] ge 2n) * (time[0,n-2] lt 10n)
let fmax = 0
let failed = 0
foreach case 20 35 50 60 70 80 90
  let d = v(o{$case}p) - v(o{$case}n)
  let high = d gt 0
  let rises = high[1,n-1] - high[0,n-2]
  let count = mean((rises gt 0) * inside) * (n - 1)
  let fin = $case / 10
  let ratio = 0
  if count ge 3
    let k = count - 1
    meas tran t_first WHEN v(o{$case}p)=v(o{$case}n) RISE=1 FROM=2n
    meas tran t_last WHEN v(o{$case}p)=v(o{$case}n) RISE=$&k FROM=2n
    let ratio = (k - 1) / (t_last - t_first) / (fin * 1e9)
  end
  if abs(ratio - 0.25) gt 0.001
    let failed = 1
  end
  if failed eq 0
    let fmax = fin
  end
  let swing = (maximum(v(o{$case}p)) - minimum(v(o{$case}p))) * 1000
  echo "ratio_$case = $&ratio"
  echo "swing_mv_$case = $&swing"
end
echo "fmax_ghz = $&fmax"
let drawn = i(v.x50.vsupply) - i(v.x50.vp) - i(v.x50.vn)
meas tran idd_on AVG drawn FROM=2n TO=10n
let on_ma = idd_on * 1000
echo "block_current_ma = $&on_ma"
let leak = i(v.xdis.vsupply) - i(v.xdis.vp) - i(v.xdis.vn)
meas tran idd_off AVG leak FROM=2n TO=10n
let off_ua = abs(idd_off) * 1e6
echo "off_current_ua = $&off_ua"
.endc
.end
