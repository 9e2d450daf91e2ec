CULVR cml2cmos duty cycle and edges at 1.8 GHz

.param fin=1.8e9
.param tin={1/fin}

* Supplies and unit tail replica for vbcml
Vdd vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Ibias vdd18 vbcml 100u
XQbias vbcml vbcml ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=1

* div4_cml output through 1 kOhm, 40 ps edges
Vclkp sp 0 PULSE(1.5 1.8 0 40p 40p {tin/2-40p} {tin})
Vclkn sn 0 PULSE(1.8 1.5 0 40p 40p {tin/2-40p} {tin})
Rclkp sp in_p 1k
Rclkn sn in_n 1k

Xdut vdd18 vdd12 0 vbcml in_p in_n out vdd12 cml2cmos

* Counter first stage as the load: a clocked inverter pair and wire
XMl1n l1 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMl1p l1 out vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
XMl2n l2 out 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMl2p l2 out vdd12 vdd12 sg13_lv_pmos w=2u l=0.13u ng=1 m=1
Cout out 0 10f

.options method=trap
.control
set num_threads=1
let tin = 1 / 1.8e9
let tstep = tin / 50
tran $&tstep 12n
let supply = v(vdd12)[0]
let lo = 0.1 * supply
let mid = 0.5 * supply
let hi = 0.9 * supply
meas tran tr1 WHEN v(out)=mid RISE=10
meas tran tf1 WHEN v(out)=mid FALL=1 FROM=tr1
meas tran tr2 WHEN v(out)=mid RISE=1 FROM=tf1
let duty = (tf1 - tr1) / (tr2 - tr1) * 100
echo "duty_pct = $&duty"
let freq = 1 / (tr2 - tr1) / 1e9
echo "fout_ghz = $&freq"
meas tran ta WHEN v(out)=lo RISE=10
meas tran tb WHEN v(out)=hi RISE=1 FROM=ta
meas tran tc WHEN v(out)=hi FALL=1 FROM=tb
meas tran td WHEN v(out)=lo FALL=1 FROM=tc
let rise = (tb - ta) * 1e12
let fall = (td - tc) * 1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
meas tran vmax MAX v(out) FROM=6n
meas tran vmin MIN v(out) FROM=6n
let swing = (vmax - vmin) / supply * 100
echo "swing_pct = $&swing"
meas tran tck WHEN v(in_p)=v(in_n) RISE=LAST TO=tr1
let delay = (tr1 - tck) * 1e12
echo "delay_ps = $&delay"
meas tran i18 AVG i(vdd) FROM=6n TO=12n
meas tran i12 AVG i(vdd12) FROM=6n TO=12n
let idd18 = -i18 * 1000 - 0.1
let idd12 = -i12 * 1000
echo "idd18_ma = $&idd18"
echo "idd12_ma = $&idd12"
.endc
.end
