CULVR pfd first pulse after the divider and pfd are released from hold

.param rbuf=100 fring=3e9
.param tring={1/fring}

* Supplies, CML tail bias and the pumps' 0.6 V lines
Vdd vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}
Ibias vdd18 vbcml 100u
XQbias vbcml vbcml ebias 0 npn13G2 Nx=1
XRbias ebias 0 0 rppd w=1e-6 l=7e-6 b=0 m=1
Xw11 vbcml 0 cparasitic C=50f
Ip ip_bias 0 20u
Ii ii_bias 0 10u
Vmid mid 0 0.6
Rrefp mid vrefp {rbuf}
Rpre mid vpreset {rbuf}

* Drive the reference at 125 MHz through 50 ohm
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs ref_in 50

* Ring clock at 3.0 GHz (N = 24), CML levels through 300 Ohm
Vclkp sp 0 PULSE({vdd-0.3} {vdd} 0.1n 30p 30p {tring/2-30p} {tring})
Vclkn sn 0 PULSE({vdd} {vdd-0.3} 0.1n 30p 30p {tring/2-30p} {tring})
Rclkp sp in_p 300
Rclkn sn in_n 300

* M = 12: m2 high, m1 and m0 low
Rp0 0 p0 50
Rp1 0 p1 50
Rp2 vdd12 p2 50

* Hold from the start, then three more holds 2, 4 and 6 ns after a
* feedback edge; every release falls 300 ps after a reference edge
Vhold holds 0 PWL(0 {vdd12} 9.3n {vdd12} 9.35n 0 19.1n 0 19.15n {vdd12} 25.3n {vdd12}
+ 25.35n 0 37.1n 0 37.15n {vdd12} 41.3n {vdd12} 41.35n 0 55.1n 0 55.15n {vdd12}
+ 65.3n {vdd12} 65.35n 0)
Rhold holds hold 50
Ven ens 0 {vdd12}
Ren ens en 50
Vpst psts 0 0
Rpst psts preset 50

* Feedback divider as in culvr_clock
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
Xw5 fb 0 cparasitic C=15f

Xpfd vdd12 0 ref_in fb hold up dn up_late dn_late pfd

* Load with both pumps
Xprop vdd12 0 en up dn ip_bias vrefp vp cp_prop
Xint vdd12 0 en preset up dn ii_bias vpreset vi cp_int
Cwire_up up 0 5f
Cwire_dn dn 0 5f
.ic v(vi)=0.6 v(vp)=0.6

.options method=trap
.control
set num_threads=1
tran 10p 76n
let half = v(vdd12)[0] / 2
set unit = _ps
meas tran up_hold_v MAX v(up) FROM=2n TO=9.3n

* First pulses and first feedback edge after each release
let worst = 0
let state = 0
foreach rel 9.35n 25.35n 41.35n 65.35n
  let state = state + 1
  meas tran fbt WHEN v(fb)=half RISE=1 FROM=$rel
  let edge = (fbt - $rel) * 1e12
  echo "first_edge_s$&state$unit = $&edge"
  meas tran upw TRIG v(up) VAL=half RISE=1 TD=$rel TARG v(up) VAL=half FALL=1 TD=$rel
  meas tran dnw TRIG v(dn) VAL=half RISE=1 TD=$rel TARG v(dn) VAL=half FALL=1 TD=$rel
  let upwidth = upw * 1e12
  let dnwidth = dnw * 1e12
  echo "first_up_s$&state$unit = $&upwidth"
  echo "first_dn_s$&state$unit = $&dnwidth"
  if upw > worst
    let worst = upw
  end
end
let first_pulse = worst * 1e9
echo "first_pulse_ns = $&first_pulse"
.endc
.end
