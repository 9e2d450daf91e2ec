CULVR loop with behavioural and transistor leaves

.include ../cells/culvr_core.spice

* Drive the supplies
Vdd18 vdd18 0 {vdd}
Vdd12 vdd12 0 {vdd12}

* Drive the reference through 50 ohm with 40 ps edges
Vref ref_source 0 PULSE(0 {vdd12} 2n 40p 40p 3.96n 8n)
Rref ref_source ref_in 50
Cref ref_in 0 5f

* Select band 5 and M = 12
Vband0 band0 0 {vdd12}
Vband1 band1 0 0
Vband2 band2 0 {vdd12}
Vband3 band3 0 0
Vm0 m0 0 0
Vm1 m1 0 0
Vm2 m2 0 {vdd12}

* Set the start-up controls
Ven en 0 {vdd12}
Vfast fast_start 0 0
Vcnt cnt_en 0 0


Vpreset preset 0 0

* Release the divider and PFD and close the loop
* A release at 8.1 ns puts the first feedback edge about 0.5 ns after the
* reference edge at 10 ns.
.param release=8.1n
Vhold hold 0 PWL(0 {vdd12} {release} {vdd12} {release+50e-12} 0)
Vloop loop_en 0 PWL(0 0 {release} 0 {release+50e-12} {vdd12})

* Start Vi 2 % fast
.ic v(xloop.vi)=0.633

Xloop vdd18 vdd12 0 ref_in band0 band1 band2 band3 m0 m1 m2 hold loop_en preset en fast_start en en
+ cnt_en clk_p clk_n fb up_late dn_late quarter_p quarter_n vbcml culvr_loop

.options method=trap
.tran 2p 1u 0 6p

.control
save v(ref_in) v(fb) v(clk_p) v(clk_n) v(xloop.vi) v(xloop.vp)
run
wrdata loop.txt v(ref_in) v(fb) v(clk_p,clk_n) v(xloop.vi) v(xloop.vp)
.endc
.end
