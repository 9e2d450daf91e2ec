CULVR outbuf_cml swing and edges at 3.5 GHz

* Supplies and CML tail bias
Vdd vdd18 0 {vdd}
Ibias vdd18 vbcml 1m
Xqbias vbcml vbcml ebias 0 npn13G2 Nx=10
Xrbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=10

* CML source like the vco_buf output
.param period={1/3.5e9} half={0.5/3.5e9-30e-12}
Vp src_p 0 PULSE({vdd-0.3} {vdd} 0 30p 30p {half} {period})
Vn src_n 0 PULSE({vdd} {vdd-0.3} 0 30p 30p {half} {period})
Rp src_p in_p 300
Rn src_n in_n 300

Vsupply vdd18 vdd_dut 0
Xdut vdd_dut 0 vbcml in_p in_n clk_p clk_n outbuf_cml

* Route of 200 um and the pad load
Rwp clk_p wire_p 5
Rwn clk_n wire_n 5
Xwp wire_p 0 cparasitic C=30f
Xwn wire_n 0 cparasitic C=30f
Clp wire_p 0 100f
Cln wire_n 0 100f

.options method=trap
.control
set num_threads=1
tran 2p 4n
meas tran high MAX v(wire_p) FROM=2n TO=4n
meas tran low MIN v(wire_p) FROM=2n TO=4n
let swing = (high - low) * 1000
echo "swing_mv = $&swing"
let d = v(wire_p) - v(wire_n)
meas tran dmax MAX d FROM=2n TO=4n
meas tran dmin MIN d FROM=2n TO=4n
let lo20 = dmin + 0.2 * (dmax - dmin)
let hi80 = dmin + 0.8 * (dmax - dmin)
meas tran t20 WHEN d=$&lo20 RISE=1 FROM=2n
meas tran t80 WHEN d=$&hi80 RISE=1 FROM=2n
let rise = (t80 - t20) * 1e12
echo "rise_ps = $&rise"
meas tran idd AVG i(vsupply) FROM=2n TO=4n
let current = idd * 1000
echo "block_current_ma = $&current"
.endc
.end
