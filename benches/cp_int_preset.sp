CULVR cp_int preset settling from both ends of the Vi range

.param rbuf=100

* Supply and bias
Vdd12 vdd12 0 {vdd12}
Ibias1 bias1 0 10u
Ibias2 bias2 0 10u

* Drive vpreset through the buffer output impedance
Vpre pre 0 0.6
Rbuf1 pre vpreset1 {rbuf}
Rbuf2 pre vpreset2 {rbuf}

* Drive the controls through 50 ohm with 50 ps edges
Vpst pst 0 PWL(0 0 1n 0 1.05n {vdd12})
Rpst pst preset 50
Ven en0 0 0
Ren en0 en 50

* Start Ci at both ends of the range
.ic v(vi1)=0.3 v(vi2)=0.9

Xlow vdd12 0 en preset en en bias1 vpreset1 vi1 cp_int
Xhigh vdd12 0 en preset en en bias2 vpreset2 vi2 cp_int

.options method=trap
.tran 10p 20n
.meas tran vi_low FIND v(vi1) AT=17.025n
.meas tran vi_high FIND v(vi2) AT=17.025n
.meas tran preset_err_low_mv PARAM='abs(vi_low-0.6)*1000'
.meas tran preset_err_high_mv PARAM='abs(vi_high-0.6)*1000'
.end
