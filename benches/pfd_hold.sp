CULVR pfd first pulse after the hold is released

.param rbuf=100

* Supply the pumps and the 0.6 V lines
Vdd12 vdd12 0 {vdd12}
Ip ip_bias 0 20u
Ii ii_bias 0 10u
Vmid mid 0 0.6
Rrefp mid vrefp {rbuf}
Rpre mid vpreset {rbuf}

* Drive the reference at 125 MHz through 50 ohm
Vref refs 0 PULSE(0 {vdd12} 1n 50p 50p 3.95n 8n)
Rref refs ref_in 50

* Hold the feedback low, then start it on the 22nd reference edge
Vfb fbs 0 PULSE(0 {vdd12} 169n 50p 50p 3.95n 8n)
Rfb fbs fb 50

* Release hold 300 ps after the 21st reference edge
Vhold holds 0 PWL(0 {vdd12} 161.3n {vdd12} 161.35n 0)
Rhold holds hold 50
Ven ens 0 {vdd12}
Ren ens en 50
Vpst psts 0 0
Rpst psts preset 50

Xpfd vdd12 0 ref_in fb hold up dn up_late dn_late pfd

* Load with both pumps
Xprop vdd12 0 en up dn ip_bias vrefp vp cp_prop
Xint vdd12 0 en preset up dn ii_bias vpreset vi cp_int
Cwire_up up 0 5f
Cwire_dn dn 0 5f
.ic v(vi)=0.6 v(vp)=0.6

.options method=trap
.tran 20p 195n
.meas tran up_hold_max MAX v(up) FROM=10n TO=161n
.meas tran up_hold_v PARAM='up_hold_max'
.meas tran first_pulse TRIG v(up) VAL='vdd12/2' RISE=1 TD=161.3n TARG v(up) VAL='vdd12/2' FALL=1 TD=161.3n
.meas tran first_pulse_ns PARAM='first_pulse*1e9'
.meas tran reset_rise TRIG v(up) VAL='vdd12/2' RISE=1 TD=184n TARG v(up) VAL='vdd12/2' FALL=1 TD=184n
.meas tran reset_pulse_ps PARAM='reset_rise*1e12'
.meas tran dn_pulse TRIG v(dn) VAL='vdd12/2' RISE=1 TD=184n TARG v(dn) VAL='vdd12/2' FALL=1 TD=184n
.meas tran dn_pulse_ps PARAM='dn_pulse*1e12'
.meas tran supply_avg AVG i(vdd12) FROM=177n TO=193n
.end
