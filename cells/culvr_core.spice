* CULVR core

* Levels above the leaf cells, written by hand. The leaf subcircuits come from the
* netlists of cells/*.sch (build/netlist/), supplied by signoff or by the bench.
* culvr_loop holds everything that takes part in lock, in two halves that meet at the
* ring's tail inputs and its supply: culvr_control (bias, regulator, tuning, PFD and
* pumps) and culvr_clock (ring, buffers and dividers). The loop bench's settling run
* takes culvr_control with a behavioural culvr_clock fitted at its corner.

.subckt culvr_control vdd18 vdd12 vss ref_in fb div_hold loop_en preset bias_en
+ fast_start ldo_en ring_en vring vbcml itail_i itail_p up_late dn_late

* Bias and regulator
Xbias vdd18 vss bias_en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
Xldo vdd18 vss ldo_en vref ib_ldo vring ldo

* Ring tuning
Xtune vring vdd12 vss ring_en fast_start vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias
+ ring_tune

* Phase detector and pumps
Xpfd vdd12 vss ref_in fb div_hold up dn up_late dn_late pfd
Xprop vdd12 vss loop_en up dn ip_bias vrefp vp cp_prop
Xint vdd12 vss loop_en preset up dn ii_bias vpreset vi cp_int

* Estimated wire loads
* Each is about 100 to 300 um of minimum-width metal at 0.1 fF/um.
Xw6 vp vss cparasitic C=10f
Xw7 vi vss cparasitic C=10f
Xw8 vrefp vss cparasitic C=20f
Xw16 up vss cparasitic C=10f
Xw17 dn vss cparasitic C=10f

.ends culvr_control

.subckt culvr_clock vdd18 vdd12 vss vring vbcml itail_i itail_p band0 band1 band2 band3
+ m0 m1 m2 div_hold cnt_en clk_p clk_n fb quarter_p quarter_n

* Ring and its buffer
Xring vring vss itail_i itail_p band0 band1 band2 band3 ph_p ph_n ring_core
Xbuf vdd18 vss vbcml ph_p ph_n osc_p osc_n vco_buf

* Output
Xout vdd18 vss vbcml osc_p osc_n clk_p clk_n outbuf_cml

* Feedback divider, N = 2 (8 + 4 m2 + 2 m1 + m0)
Xdiv2 vdd18 vss vbcml div_hold osc_p osc_n half_p half_n div2_cml
Xcell1 vdd18 vss vbcml m0 half_p half_n mod2_p mod2_n out1_p out1_n mod1_p mod1_n div_hold
+ div23_cml
Xcell2 vdd18 vss vbcml m1 out1_p out1_n mod3_p mod3_n out2_p out2_n mod2_p mod2_n div_hold
+ div23_cml
Xlevel2 vdd18 vdd12 vss vbcml out2_p out2_n out2 vdd12 cml2cmos
Xcell3 vdd12 vss m2 out2 vdd12 out3 fb div_hold div23_cmos
Xlevel3 vdd12 vdd18 vss vbcml fb mod3_p mod3_n div_hold cmos2cml

* Calibration divider
Xdiv4 vdd18 vss vbcml cnt_en osc_p osc_n quarter_p quarter_n div4_cml

* Estimated wire loads
Xw1 osc_p vss cparasitic C=20f
Xw2 osc_n vss cparasitic C=20f
Xw3 half_p vss cparasitic C=10f
Xw4 half_n vss cparasitic C=10f
Xw9 ph_p vss cparasitic C=10f
Xw10 ph_n vss cparasitic C=10f
Xw12 quarter_p vss cparasitic C=10f
Xw13 quarter_n vss cparasitic C=10f
Xw15 out2 vss cparasitic C=10f

.ends culvr_clock

.subckt culvr_loop vdd18 vdd12 vss ref_in band0 band1 band2 band3 m0 m1 m2
+ div_hold loop_en preset bias_en fast_start ldo_en ring_en cnt_en
+ clk_p clk_n fb up_late dn_late quarter_p quarter_n vbcml

Xcontrol vdd18 vdd12 vss ref_in fb div_hold loop_en preset bias_en fast_start ldo_en
+ ring_en vring vbcml itail_i itail_p up_late dn_late culvr_control
Xclock vdd18 vdd12 vss vring vbcml itail_i itail_p band0 band1 band2 band3 m0 m1 m2
+ div_hold cnt_en clk_p clk_n fb quarter_p quarter_n culvr_clock

* Estimated wire loads between the halves
Xw5 fb vss cparasitic C=15f
Xw11 vbcml vss cparasitic C=50f

.ends culvr_loop

.subckt culvr_core vdd18 vdd12 vss ref_in band0 band1 band2 band3 m0 m1 m2
+ div_hold loop_en preset bias_en fast_start ldo_en ring_en cnt_en cnt_gate cnt_clear
+ clk_p clk_n fb up_late dn_late count0 count1 count2 count3 count4 count5 count6 count7

Xloop vdd18 vdd12 vss ref_in band0 band1 band2 band3 m0 m1 m2 div_hold loop_en preset
+ bias_en fast_start ldo_en ring_en cnt_en clk_p clk_n fb up_late dn_late quarter_p
+ quarter_n vbcml culvr_loop

* Calibration counter
Xlevel4 vdd18 vdd12 vss vbcml quarter_p quarter_n count_clk cnt_en cml2cmos
Xcount vdd12 vss count_clk cnt_gate cnt_clear count0 count1 count2 count3 count4 count5
+ count6 count7 counter_tspc
Xwire count_clk vss cparasitic C=15f

.ends culvr_core
