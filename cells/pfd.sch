v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd12}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=ref_in}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=fb}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=hold}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=up}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=dn}
C {opin.sym} -400 -260 0 0 {name=p1007 lab=up_late}
C {opin.sym} -400 -240 0 0 {name=p1008 lab=dn_late}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 0 0 0 {name=x1 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_1: light load on the reference line} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 0 0 0 {name=l0 lab=ref_in}
C {lab_pin.sym} 40 0 0 1 {name=l1 lab=ref_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 0 0 0 {name=x2 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_2: phase flop and both window paths} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 0 0 0 {name=l2 lab=ref_b}
C {lab_pin.sym} 340 0 0 1 {name=l3 lab=ref_clk}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 0 0 0 {name=x3 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {copy of the reference buffer} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 0 0 0 {name=l4 lab=fb}
C {lab_pin.sym} 640 0 0 1 {name=l5 lab=fb_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 0 0 0 {name=x4 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {copy of the reference buffer} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 0 0 0 {name=l6 lab=fb_b}
C {lab_pin.sym} 940 0 0 1 {name=l7 lab=fb_clk}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 0 0 0 {name=x5 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1110 -20 0 0 {name=l8 lab=ref_clk}
C {lab_pin.sym} 1110 0 0 0 {name=l9 lab=vdd12}
C {lab_pin.sym} 1110 20 0 0 {name=l10 lab=reset_n}
C {lab_pin.sym} 1290 -20 0 1 {name=l11 lab=up_q}
C {lab_pin.sym} 1290 0 0 1 {name=l12 lab=up_qn}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 0 0 0 {name=x6 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 -20 0 0 {name=l13 lab=fb_clk}
C {lab_pin.sym} 1410 0 0 0 {name=l14 lab=vdd12}
C {lab_pin.sym} 1410 20 0 0 {name=l15 lab=reset_n}
C {lab_pin.sym} 1590 -20 0 1 {name=l16 lab=dn_q}
C {lab_pin.sym} 1590 0 0 1 {name=l17 lab=dn_qn}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 1820 0 0 0 {name=x7 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {nor2: the flops clear only after the delayed both signal, so the pulses' end is set by both_clear alone} 1860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 -20 0 0 {name=l18 lab=both_late}
C {lab_pin.sym} 1760 20 0 0 {name=l20 lab=hold}
C {lab_pin.sym} 1880 0 0 1 {name=l21 lab=reset_n}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2200 0 0 0 {name=x8 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2140 -20 0 0 {name=l22 lab=up_q}
C {lab_pin.sym} 2140 20 0 0 {name=l23 lab=dn_q}
C {lab_pin.sym} 2260 0 0 1 {name=l24 lab=both_n}
C {sg13g2_pr/rhigh.sym} 2500 0 0 0 {name=R1 w=0.5u l=1.2u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {l = 1.2 um: pump overlap about 230 ps at typical and 300 ps at slow, the flop reset added, so the switches swing fully} 2540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -30 0 1 {name=l25 lab=both_n}
C {lab_pin.sym} 2500 30 0 1 {name=l26 lab=both_delay}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 0 0 0 {name=M1 l=0.5u w=1.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MOS capacitor, inverted on the falling edge: oxide spread opposes the rhigh corners} 2840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2820 -30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l28 lab=both_delay}
C {lab_pin.sym} 2820 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l30 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 0 300 0 0 {name=x9 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 300 0 0 {name=l31 lab=both_delay}
C {lab_pin.sym} 40 300 0 1 {name=l32 lab=both_late}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 300 0 0 {name=x15 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_2: both_clear ends UP and DN together, ahead of the flop reset, and drives two nand2_2} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 300 0 0 {name=l33 lab=both_late}
C {lab_pin.sym} 340 300 0 1 {name=l34 lab=both_clear}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 300 0 0 {name=x10 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {nand2_2 and inv_4 from Q: the start and the end of UP pass the same two gates, so a pulse's charge follows its width} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 280 0 0 {name=l37 lab=up_q}
C {lab_pin.sym} 540 320 0 0 {name=l38 lab=both_clear}
C {lab_pin.sym} 660 300 0 1 {name=l39 lab=up_nand}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 300 0 0 {name=x16 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_4: one pMOS lifts both pump inputs, so the shortest pulse swings fully at slow} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 300 0 0 {name=l35 lab=up_nand}
C {lab_pin.sym} 940 300 0 1 {name=l36 lab=up}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 600 450 0 0 {name=x11 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 540 430 0 0 {name=l40 lab=dn_q}
C {lab_pin.sym} 540 470 0 0 {name=l41 lab=both_clear}
C {lab_pin.sym} 660 450 0 1 {name=l42 lab=dn_nand}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 900 450 0 0 {name=x17 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 450 0 0 {name=l300 lab=dn_nand}
C {lab_pin.sym} 940 450 0 1 {name=l301 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 300 0 0 {name=x14 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1460 300 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 1540 300 0 1 {name=l44 lab=hold_b}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 600 0 0 {name=x20 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {same gates on the delayed and direct paths, so their delays cancel} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 600 0 0 {name=l45 lab=ref_clk}
C {lab_pin.sym} 40 600 0 1 {name=l46 lab=ref_delay_in}
C {sg13g2_pr/rhigh.sym} 300 600 0 0 {name=R2 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {l = 1.9 um: 48 ps window at typical, and rhigh falls with temperature to hold it at 125 C} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l47 lab=ref_delay_in}
C {lab_pin.sym} 300 630 0 1 {name=l48 lab=ref_delay}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=M2 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 580 600 0 0 {name=l50 lab=ref_delay}
C {lab_pin.sym} 620 630 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l52 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 600 0 0 {name=x21 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 600 0 0 {name=l53 lab=ref_delay}
C {lab_pin.sym} 940 600 0 1 {name=l54 lab=ref_late}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 600 0 0 {name=x22 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 600 0 0 {name=l55 lab=fb_clk}
C {lab_pin.sym} 1240 600 0 1 {name=l56 lab=fb_direct}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 600 0 0 {name=M3 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {w = 1.2 um: a few ps of gate delay on the direct path, which keeps the window 43 to 48 ps} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1480 600 0 0 {name=l58 lab=fb_direct}
C {lab_pin.sym} 1520 630 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l60 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 600 0 0 {name=x23 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 600 0 0 {name=l61 lab=fb_direct}
C {lab_pin.sym} 1840 600 0 1 {name=l62 lab=fb_early}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 600 0 0 {name=x24 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {arbiter: the first rising input wins} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2040 580 0 0 {name=l63 lab=ref_late}
C {lab_pin.sym} 2040 620 0 0 {name=l64 lab=lag_fb_first}
C {lab_pin.sym} 2160 600 0 1 {name=l65 lab=lag_ref_first}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 600 0 0 {name=x25 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 580 0 0 {name=l66 lab=fb_early}
C {lab_pin.sym} 2340 620 0 0 {name=l67 lab=lag_ref_first}
C {lab_pin.sym} 2460 600 0 1 {name=l68 lab=lag_fb_first}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2700 600 0 0 {name=x26 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dlygate4sd3: sample late, because near the window edge the arbiter settles slowly and the flop needs over 100 ps of setup at 125 C} 2740 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2660 600 0 0 {name=l69 lab=ref_late}
C {lab_pin.sym} 2740 600 0 1 {name=l70 lab=lag_sample}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 600 0 0 {name=x27 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2910 580 0 0 {name=l71 lab=lag_sample}
C {lab_pin.sym} 2910 600 0 0 {name=l72 lab=lag_flag}
C {lab_pin.sym} 2910 620 0 0 {name=l73 lab=hold_b}
C {lab_pin.sym} 3090 580 0 1 {name=l74 lab=up_late}
C {lab_pin.sym} 3090 600 0 1 {name=l75 lab=up_late_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 0 900 0 0 {name=x30 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {mirror of the lag side with reference and feedback swapped} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} -40 900 0 0 {name=l76 lab=fb_clk}
C {lab_pin.sym} 40 900 0 1 {name=l77 lab=fb_delay_in}
C {sg13g2_pr/rhigh.sym} 300 900 0 0 {name=R3 w=0.5u l=1.9u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l78 lab=fb_delay_in}
C {lab_pin.sym} 300 930 0 1 {name=l79 lab=fb_delay}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M4 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 580 900 0 0 {name=l81 lab=fb_delay}
C {lab_pin.sym} 620 930 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l83 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 900 0 0 {name=x31 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 900 0 0 {name=l84 lab=fb_delay}
C {lab_pin.sym} 940 900 0 1 {name=l85 lab=fb_late}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 1200 900 0 0 {name=x32 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1160 900 0 0 {name=l86 lab=ref_clk}
C {lab_pin.sym} 1240 900 0 1 {name=l87 lab=ref_direct}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=M5 l=0.5u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1480 900 0 0 {name=l89 lab=ref_direct}
C {lab_pin.sym} 1520 930 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l91 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1800 900 0 0 {name=x33 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 900 0 0 {name=l92 lab=ref_direct}
C {lab_pin.sym} 1840 900 0 1 {name=l93 lab=ref_early}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2100 900 0 0 {name=x34 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 880 0 0 {name=l94 lab=fb_late}
C {lab_pin.sym} 2040 920 0 0 {name=l95 lab=lead_ref_first}
C {lab_pin.sym} 2160 900 0 1 {name=l96 lab=lead_fb_first}
C {sg13g2_stdcells/sg13g2_nand2_1.sym} 2400 900 0 0 {name=x35 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2340 880 0 0 {name=l97 lab=ref_early}
C {lab_pin.sym} 2340 920 0 0 {name=l98 lab=lead_fb_first}
C {lab_pin.sym} 2460 900 0 1 {name=l99 lab=lead_ref_first}
C {sg13g2_stdcells/sg13g2_dlygate4sd3_1.sym} 2700 900 0 0 {name=x36 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2660 900 0 0 {name=l100 lab=fb_late}
C {lab_pin.sym} 2740 900 0 1 {name=l101 lab=lead_sample}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 3000 900 0 0 {name=x37 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2910 880 0 0 {name=l102 lab=lead_sample}
C {lab_pin.sym} 2910 900 0 0 {name=l103 lab=lead_flag}
C {lab_pin.sym} 2910 920 0 0 {name=l104 lab=hold_b}
C {lab_pin.sym} 3090 880 0 1 {name=l105 lab=dn_late}
C {lab_pin.sym} 3090 900 0 1 {name=l106 lab=dn_late_n}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 600 0 0 {name=x28 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {equal loads on both arbiter outputs} 3340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 600 0 0 {name=l127 lab=lag_ref_first}
C {lab_pin.sym} 3340 600 0 1 {name=l128 lab=lag_flag}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 600 0 0 {name=x29 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy load} 3640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 3560 600 0 0 {name=l129 lab=lag_fb_first}
C {lab_pin.sym} 3640 600 0 1 {name=l130 lab=lag_spare}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3300 900 0 0 {name=x38 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3260 900 0 0 {name=l131 lab=lead_fb_first}
C {lab_pin.sym} 3340 900 0 1 {name=l132 lab=lead_flag}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 3600 900 0 0 {name=x39 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 3560 900 0 0 {name=l133 lab=lead_ref_first}
C {lab_pin.sym} 3640 900 0 1 {name=l134 lab=lead_spare}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l107 lab=ref_b}
C {lab_pin.sym} 0 1230 0 1 {name=l108 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l109 lab=ref_clk}
C {lab_pin.sym} 300 1230 0 1 {name=l110 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l111 lab=fb_b}
C {lab_pin.sym} 600 1230 0 1 {name=l112 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C4 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l113 lab=fb_clk}
C {lab_pin.sym} 900 1230 0 1 {name=l114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l115 lab=up_q}
C {lab_pin.sym} 1200 1230 0 1 {name=l116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l117 lab=dn_q}
C {lab_pin.sym} 1500 1230 0 1 {name=l118 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l119 lab=reset_n}
C {lab_pin.sym} 1800 1230 0 1 {name=l120 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l121 lab=ref_delay}
C {lab_pin.sym} 2100 1230 0 1 {name=l122 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2400 1200 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2400 1170 0 1 {name=l123 lab=fb_delay}
C {lab_pin.sym} 2400 1230 0 1 {name=l124 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2700 1200 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2700 1170 0 1 {name=l125 lab=both_delay}
C {lab_pin.sym} 2700 1230 0 1 {name=l126 lab=vss}
