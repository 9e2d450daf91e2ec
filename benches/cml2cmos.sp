CULVR cml2cmos edges at 1.8 GHz, enable and held input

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

* Enable from a logic gate, dropped at 25 ns
Ven ens 0 PWL(0 {vdd12} 25n {vdd12} 25.05n 0)
Ren ens en 1k

Xdut vdd18 vdd12 0 vbcml in_p in_n out en cml2cmos

* Second copy on its own supplies, input held low after 5 ns as the
* divider's hold leaves it
Vdh vddh18 0 {vdd}
Vdh12 vddh12 0 {vdd12}
Vhp hsp 0 PULSE(1.5 1.8 0 40p 40p {tin/2-40p} {tin} 9)
Vhn hsn 0 PULSE(1.8 1.5 0 40p 40p {tin/2-40p} {tin} 9)
Rhp hsp hin_p 1k
Rhn hsn hin_n 1k
Xheld vddh18 vddh12 0 vbcml hin_p hin_n hout vddh12 cml2cmos
Choldout hout 0 10f

* Third copy held low from the start, the state after power-up
Vsp ssp 0 1.5
Vsn ssn 0 1.8
Rsp ssp sin_p 1k
Rsn ssn sin_n 1k
Xstart vddh18 vddh12 0 vbcml sin_p sin_n sout vddh12 cml2cmos
Cstartout sout 0 10f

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
tran $&tstep 34n
let supply = v(vdd12)[0]
let lo = 0.1 * supply
let mid = 0.5 * supply
let hi = 0.9 * supply
meas tran tr1 WHEN v(out)=mid RISE=1 FROM=14n
meas tran tf1 WHEN v(out)=mid FALL=1 FROM=tr1
meas tran tr2 WHEN v(out)=mid RISE=1 FROM=tf1
let duty = (tf1 - tr1) / (tr2 - tr1) * 100
echo "duty_pct = $&duty"
let freq = 1 / (tr2 - tr1) / 1e9
echo "fout_ghz = $&freq"
meas tran ta WHEN v(out)=lo RISE=1 FROM=14n
meas tran tb WHEN v(out)=hi RISE=1 FROM=ta
meas tran tc WHEN v(out)=hi FALL=1 FROM=tb
meas tran td WHEN v(out)=lo FALL=1 FROM=tc
let rise = (tb - ta) * 1e12
let fall = (td - tc) * 1e12
echo "rise_ps = $&rise"
echo "fall_ps = $&fall"
meas tran vmax MAX v(out) FROM=14n TO=24n
meas tran vmin MIN v(out) FROM=14n TO=24n
let swing = (vmax - vmin) / supply * 100
echo "swing_pct = $&swing"
meas tran tck WHEN v(in_p)=v(in_n) RISE=LAST TO=tr1
let delay = (tr1 - tck) * 1e12
echo "delay_ps = $&delay"
meas tran i18 AVG i(vdd) FROM=14n TO=24n
meas tran i12 AVG i(vdd12) FROM=14n TO=24n
let idd18 = -i18 * 1000 - 0.1
let idd12 = -i12 * 1000
echo "idd18_ma = $&idd18"
echo "idd12_ma = $&idd12"
meas tran i18_off AVG i(vdd) FROM=30n TO=34n
meas tran i12_off AVG i(vdd12) FROM=30n TO=34n
let idd18_off = -i18_off * 1e6 - 100
let idd12_off = -i12_off * 1e6
echo "idd18_off_ua = $&idd18_off"
echo "idd12_off_ua = $&idd12_off"
meas tran held_max MAX v(hout) FROM=10n TO=34n
let held = held_max / supply * 100
echo "held_out_pct = $&held"
meas tran start_max MAX v(sout) FROM=1n TO=34n
let start = start_max / supply * 100
echo "held_from_start_pct = $&start"
meas tran out_off MIN v(out) FROM=30n TO=34n
let rail = out_off / supply * 100
echo "out_off_pct = $&rail"
.endc
.end
