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
T {inv_2: drives flop clock and window chain} 340 -60 0 0 0.2 0.2 {}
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
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1800 0 0 0 {name=x7 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1740 -20 0 0 {name=l18 lab=up_q}
C {lab_pin.sym} 1740 20 0 0 {name=l19 lab=dn_q}
C {lab_pin.sym} 1860 0 0 1 {name=l20 lab=both}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 2100 0 0 0 {name=x8 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dlygate4sd1: 140 ps reset delay, no dead zone} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2060 0 0 0 {name=l21 lab=both}
C {lab_pin.sym} 2140 0 0 1 {name=l22 lab=both_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 0 300 0 0 {name=x9 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -60 280 0 0 {name=l23 lab=both_late}
C {lab_pin.sym} -60 320 0 0 {name=l24 lab=hold}
C {lab_pin.sym} 60 300 0 1 {name=l25 lab=reset_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 300 0 0 {name=x10 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {buf_2: gates of both pumps} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 300 0 0 {name=l26 lab=up_q}
C {lab_pin.sym} 340 300 0 1 {name=l27 lab=up}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 600 300 0 0 {name=x11 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {buf_2: gates of both pumps} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 300 0 0 {name=l28 lab=dn_q}
C {lab_pin.sym} 640 300 0 1 {name=l29 lab=dn}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 300 0 0 {name=x14 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 860 300 0 0 {name=l30 lab=hold}
C {lab_pin.sym} 940 300 0 1 {name=l31 lab=hold_b}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1200 300 0 0 {name=x20 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {replica of the phase flop and its reset} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1110 280 0 0 {name=l32 lab=ref_clk}
C {lab_pin.sym} 1110 300 0 0 {name=l33 lab=vdd12}
C {lab_pin.sym} 1110 320 0 0 {name=l34 lab=ref_reset_n}
C {lab_pin.sym} 1290 280 0 1 {name=l35 lab=ref_pulse}
C {lab_pin.sym} 1290 300 0 1 {name=l36 lab=ref_pulse_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 1500 300 0 0 {name=x21 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1440 280 0 0 {name=l37 lab=ref_pulse}
C {lab_pin.sym} 1440 320 0 0 {name=l38 lab=vdd12}
C {lab_pin.sym} 1560 300 0 1 {name=l39 lab=ref_both}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 1800 300 0 0 {name=x22 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1760 300 0 0 {name=l40 lab=ref_both}
C {lab_pin.sym} 1840 300 0 1 {name=l41 lab=ref_both_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 2100 300 0 0 {name=x23 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 280 0 0 {name=l42 lab=ref_both_late}
C {lab_pin.sym} 2040 320 0 0 {name=l43 lab=hold}
C {lab_pin.sym} 2160 300 0 1 {name=l44 lab=ref_reset_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 0 600 0 0 {name=x27 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy: same reset load as the phase flops} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -90 580 0 0 {name=l45 lab=vss}
C {lab_pin.sym} -90 600 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -90 620 0 0 {name=l47 lab=ref_reset_n}
C {lab_pin.sym} 90 580 0 1 {name=l48 lab=ref_spare}
C {lab_pin.sym} 90 600 0 1 {name=l49 lab=ref_spare_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 300 600 0 0 {name=x28 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy: same load as up and dn} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 600 0 0 {name=l50 lab=ref_pulse}
C {lab_pin.sym} 340 600 0 1 {name=l51 lab=ref_spare_out}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 600 600 0 0 {name=x24 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_1 and buf_1: window past the replica reset} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 600 0 0 {name=l52 lab=ref_pulse}
C {lab_pin.sym} 640 600 0 1 {name=l53 lab=ref_end}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 900 600 0 0 {name=x26 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy inv_1 input: trims the window} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 600 0 0 {name=l54 lab=ref_end}
C {lab_pin.sym} 940 600 0 1 {name=l55 lab=ref_end_spare}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1200 600 0 0 {name=x70 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {window margin past the reset pulse} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 600 0 0 {name=l56 lab=ref_end}
C {lab_pin.sym} 1240 600 0 1 {name=l57 lab=ref_sample0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1500 600 0 0 {name=x29 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 1410 580 0 0 {name=l58 lab=ref_sample0}
C {lab_pin.sym} 1410 600 0 0 {name=l59 lab=up_q}
C {lab_pin.sym} 1410 620 0 0 {name=l60 lab=hold_b}
C {lab_pin.sym} 1590 580 0 1 {name=l61 lab=up_late}
C {lab_pin.sym} 1590 600 0 1 {name=l62 lab=ref_late_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 1800 600 0 0 {name=x30 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {replica of the phase flop and its reset} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1710 580 0 0 {name=l63 lab=fb_clk}
C {lab_pin.sym} 1710 600 0 0 {name=l64 lab=vdd12}
C {lab_pin.sym} 1710 620 0 0 {name=l65 lab=fb_reset_n}
C {lab_pin.sym} 1890 580 0 1 {name=l66 lab=fb_pulse}
C {lab_pin.sym} 1890 600 0 1 {name=l67 lab=fb_pulse_n}
C {sg13g2_stdcells/sg13g2_and2_1.sym} 2100 600 0 0 {name=x31 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2040 580 0 0 {name=l68 lab=fb_pulse}
C {lab_pin.sym} 2040 620 0 0 {name=l69 lab=vdd12}
C {lab_pin.sym} 2160 600 0 1 {name=l70 lab=fb_both}
C {sg13g2_stdcells/sg13g2_dlygate4sd1_1.sym} 0 900 0 0 {name=x32 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} -40 900 0 0 {name=l71 lab=fb_both}
C {lab_pin.sym} 40 900 0 1 {name=l72 lab=fb_both_late}
C {sg13g2_stdcells/sg13g2_nor2_1.sym} 300 900 0 0 {name=x33 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 240 880 0 0 {name=l73 lab=fb_both_late}
C {lab_pin.sym} 240 920 0 0 {name=l74 lab=hold}
C {lab_pin.sym} 360 900 0 1 {name=l75 lab=fb_reset_n}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 600 900 0 0 {name=x37 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy: same reset load as the phase flops} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 510 880 0 0 {name=l76 lab=vss}
C {lab_pin.sym} 510 900 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 510 920 0 0 {name=l78 lab=fb_reset_n}
C {lab_pin.sym} 690 880 0 1 {name=l79 lab=fb_spare}
C {lab_pin.sym} 690 900 0 1 {name=l80 lab=fb_spare_n}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 900 900 0 0 {name=x38 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy: same load as up and dn} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 900 0 0 {name=l81 lab=fb_pulse}
C {lab_pin.sym} 940 900 0 1 {name=l82 lab=fb_spare_out}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1200 900 0 0 {name=x34 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_1 and buf_1: window past the replica reset} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1160 900 0 0 {name=l83 lab=fb_pulse}
C {lab_pin.sym} 1240 900 0 1 {name=l84 lab=fb_end}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 1500 900 0 0 {name=x36 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {dummy inv_1 input: trims the window} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 900 0 0 {name=l85 lab=fb_end}
C {lab_pin.sym} 1540 900 0 1 {name=l86 lab=fb_end_spare}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 1800 900 0 0 {name=x80 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {window margin past the reset pulse} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1760 900 0 0 {name=l87 lab=fb_end}
C {lab_pin.sym} 1840 900 0 1 {name=l88 lab=fb_sample0}
C {sg13g2_stdcells/sg13g2_dfrbp_1.sym} 2100 900 0 0 {name=x39 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 2010 880 0 0 {name=l89 lab=fb_sample0}
C {lab_pin.sym} 2010 900 0 0 {name=l90 lab=dn_q}
C {lab_pin.sym} 2010 920 0 0 {name=l91 lab=hold_b}
C {lab_pin.sym} 2190 880 0 1 {name=l92 lab=dn_late}
C {lab_pin.sym} 2190 900 0 1 {name=l93 lab=fb_late_n}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l94 lab=ref_b}
C {lab_pin.sym} 0 1230 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=C2 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 300 1170 0 1 {name=l96 lab=ref_clk}
C {lab_pin.sym} 300 1230 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1170 0 1 {name=l98 lab=fb_b}
C {lab_pin.sym} 600 1230 0 1 {name=l99 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=C4 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1170 0 1 {name=l100 lab=fb_clk}
C {lab_pin.sym} 900 1230 0 1 {name=l101 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l102 lab=up_q}
C {lab_pin.sym} 1200 1230 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=C6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 1 {name=l104 lab=dn_q}
C {lab_pin.sym} 1500 1230 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=C7 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 1 {name=l106 lab=reset_n}
C {lab_pin.sym} 1800 1230 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1200 0 0 {name=C8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1170 0 1 {name=l108 lab=both_late}
C {lab_pin.sym} 2100 1230 0 1 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1500 0 0 {name=C9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1470 0 1 {name=l110 lab=ref_pulse}
C {lab_pin.sym} 0 1530 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1500 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1470 0 1 {name=l112 lab=fb_pulse}
C {lab_pin.sym} 300 1530 0 1 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1500 0 0 {name=C11 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 600 1470 0 1 {name=l114 lab=ref_reset_n}
C {lab_pin.sym} 600 1530 0 1 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1500 0 0 {name=C12 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 900 1470 0 1 {name=l116 lab=fb_reset_n}
C {lab_pin.sym} 900 1530 0 1 {name=l117 lab=vss}
