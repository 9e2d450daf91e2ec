* CULVR core on behavioural blocks

.subckt culvr_core vdd18 vdd12 vss ref_in band0 band1 band2 band3 m0 m1 m2 hold loop_en
+ preset fast_start en clk_p clk_n fb vi vp

* Bias and regulator
Xbandgap vdd18 vss en fast_start vref vrefp vpreset vbcml ib_ring ib_ldo bandgap
Xldo vdd18 vss en vref ib_ldo vring ldo

* Oscillator
Xring vring vss itail_i itail_p band0 band1 band2 band3 ph_p ph_n ring_core
Xtune vring vdd12 vss en fast_start vp vrefp vi ib_ring itail_i itail_p ip_bias ii_bias ring_tune
Xbuffer vdd18 vss vbcml ph_p ph_n vco_p vco_n vco_buf
Xoutput vdd18 vss vbcml vco_p vco_n clk_p clk_n outbuf_cml

* Divider chain
* The last cell closes the modulus chain, and its modulus output is the
* feedback clock.
Xdiv2 vdd18 vss vbcml hold vco_p vco_n half_p half_n div2_cml
Xcell1 vdd18 vss vbcml m0 half_p half_n mod2_p mod2_n cell1_p cell1_n mod1_p mod1_n hold div23_cml
Xcell2 vdd18 vss vbcml m1 cell1_p cell1_n mod3_p mod3_n cell2_p cell2_n mod2_p mod2_n hold div23_cml
Xlevel_down vdd18 vdd12 vss vbcml cell2_p cell2_n cell2_cmos vdd12 cml2cmos
Xcell3 vdd12 vss m2 cell2_cmos vdd12 cell3 fb hold div23_cmos
Xlevel_up vdd12 vdd18 vss vbcml fb mod3_p mod3_n hold cmos2cml

* Detector and pumps
Xpfd vdd12 vss ref_in fb hold up dn up_late dn_late pfd
Xprop vdd12 vss loop_en up dn ip_bias vrefp vp cp_prop
Xint vdd12 vss loop_en preset up dn ii_bias vpreset vi cp_int
.ends culvr_core
