CULVR div2_cml input sweep and restart

* Supplies and CML tail bias
Vdd vdd18 0 {vdd}
Ibias vdd18 vbcml 1m
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=10
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=10

* Divider between a CML source and a copy of the div23_cml input
.subckt div2_case vdd18 vbcml restart out_p out_n params: freq=1e9
.param period={1/freq} half={0.5/freq-30e-12}
Vp src_p 0 PULSE({vdd-0.3} {vdd} 0 30p 30p {half} {period})
Vn src_n 0 PULSE({vdd} {vdd-0.3} 0 30p 30p {half} {period})
Rp src_p in_p 300
Rn src_n in_n 300
Vsupply vdd18 vdd_dut 0
Xdut vdd_dut 0 vbcml restart in_p in_n out_p out_n div2_cml
Xwp out_p 0 cparasitic C=10f
Xwn out_n 0 cparasitic C=10f
Xq1 load_n out_p load_t 0 npn13G2 Nx=1
Xq2 load_p out_n load_t 0 npn13G2 Nx=1
Xqt load_t vbcml load_e 0 npn13G2 Nx=6
Xrt load_e 0 0 rppd w=1e-6 l=7e-6 b=0 m=6
Xrp vdd18 load_p 0 rppd w=1e-6 l=1.7e-6 b=0 m=1
Xrn vdd18 load_n 0 rppd w=1e-6 l=1.7e-6 b=0 m=1
.ends

* Sweep copies, restart low
Vlow low 0 0
X20 vdd18 vbcml low o20p o20n div2_case freq=2.0e9
X35 vdd18 vbcml low o35p o35n div2_case freq=3.5e9
X44 vdd18 vbcml low o44p o44n div2_case freq=4.4e9
X50 vdd18 vbcml low o50p o50n div2_case freq=5.0e9
X60 vdd18 vbcml low o60p o60n div2_case freq=6.0e9

* Restart held to 4 ns, then released
Vrst rst 0 PWL(0 {vdd12} 4n {vdd12} 4.05n 0)
Xrs vdd18 vbcml rst orsp orsn div2_case freq=3.5e9

.options method=trap
.control
set num_threads=1
tran 3p 10n
let start = 2n
let stop = 10n
let n = length(time)
let inside = (time[0,n-2] ge start) * (time[0,n-2] lt stop)
foreach case 20 35 44 50 60
  let d = v(o{$case}p) - v(o{$case}n)
  let high = d gt 0
  let rises = high[1,n-1] - high[0,n-2]
  let count = mean((rises gt 0) * inside) * (n - 1)
  let fin = $case / 10
  let k = count - 1
  meas tran t_first WHEN v(o{$case}p)=v(o{$case}n) RISE=1 FROM=2n
  meas tran t_last WHEN v(o{$case}p)=v(o{$case}n) RISE=$&k FROM=2n
  let ratio = (k - 1) / (t_last - t_first) / (fin * 1e9)
  let swing = (maximum(v(o{$case}p)) - minimum(v(o{$case}p))) * 1000
  echo "ratio_$case = $&ratio"
  echo "swing_mv_$case = $&swing"
end
let held = v(orsn) - v(orsp)
meas tran held_min MIN held FROM=1.5n TO=4n
meas tran held_max MAX held FROM=1.5n TO=4n
let margin = held_min * 1000
let ripple = (held_max - held_min) * 1000
echo "held_margin_mv = $&margin"
echo "held_ripple_mv = $&ripple"
meas tran first_edge WHEN v(orsp)=v(orsn) CROSS=1 FROM=4n
let release_ps = (first_edge - 4.025n) * 1e12
echo "release_edge_ps = $&release_ps"
let drawn = i(v.x35.vsupply) - i(v.x35.vp) - i(v.x35.vn)
meas tran idd_avg AVG drawn FROM=2n TO=10n
let block_ma = idd_avg * 1000
echo "block_current_ma = $&block_ma"
.endc
.end
