v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=p}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=in_p}
C {ipin.sym} -400 -300 0 0 {name=p1005 lab=in_n}
C {ipin.sym} -400 -280 0 0 {name=p1006 lab=mod_in_p}
C {ipin.sym} -400 -260 0 0 {name=p1007 lab=mod_in_n}
C {opin.sym} -400 -240 0 0 {name=p1008 lab=out_p}
C {opin.sym} -400 -220 0 0 {name=p1009 lab=out_n}
C {opin.sym} -400 -200 0 0 {name=p1010 lab=mod_out_p}
C {opin.sym} -400 -180 0 0 {name=p1011 lab=mod_out_n}
C {ipin.sym} -400 -160 0 0 {name=p1012 lab=hold}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RCS w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.45 V drop: clock high near 1.35 V} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=vdd18}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=cktop}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=RCP w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.35 V clock swing at 300 uA} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l2 lab=cktop}
C {lab_pin.sym} 300 30 0 1 {name=l3 lab=ck_p}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RCN w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.35 V clock swing at 300 uA} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l4 lab=cktop}
C {lab_pin.sym} 600 30 0 1 {name=l5 lab=ck_n}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT, light load on the driver} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l6 lab=ck_n}
C {lab_pin.sym} 880 0 0 0 {name=l7 lab=in_p}
C {lab_pin.sym} 920 30 0 1 {name=l8 lab=cke}
C {lab_pin.sym} 920 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 -30 0 1 {name=l10 lab=ck_p}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=in_n}
C {lab_pin.sym} 1220 30 0 1 {name=l12 lab=cke}
C {lab_pin.sym} 1220 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QTC model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: 300 uA unit tail} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l14 lab=cke}
C {lab_pin.sym} 1480 0 0 0 {name=l15 lab=vbcml}
C {lab_pin.sym} 1520 30 0 1 {name=l16 lab=ckr}
C {lab_pin.sym} 1520 0 0 1 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RTC w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {unit tail resistor} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 lab=ckr}
C {lab_pin.sym} 1800 30 0 1 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RREF w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same load as a latch at half its current} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l20 lab=vdd18}
C {lab_pin.sym} 2100 30 0 1 {name=l21 lab=vref}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=QTREF model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: 100 uA unit tail} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l22 lab=vref}
C {lab_pin.sym} -20 300 0 0 {name=l23 lab=vbcml}
C {lab_pin.sym} 20 330 0 1 {name=l24 lab=refr}
C {lab_pin.sym} 20 300 0 1 {name=l25 lab=vss}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RTREF w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit tail resistor} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l26 lab=refr}
C {lab_pin.sym} 300 330 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: holds vref against kickback} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l28 lab=vref}
C {lab_pin.sym} 600 330 0 1 {name=l29 lab=vdd18}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {common emitter, static} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l30 lab=p_n}
C {lab_pin.sym} 880 300 0 0 {name=l31 lab=p}
C {lab_pin.sym} 920 330 0 1 {name=l32 lab=pe}
C {lab_pin.sym} 920 300 0 1 {name=l33 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 300 0 0 {name=RPE w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 100 uA from a 1.2 V bit} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l34 lab=pe}
C {lab_pin.sym} 1200 330 0 1 {name=l35 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 300 0 0 {name=RPL w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V drop at 100 uA} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l36 lab=vdd18}
C {lab_pin.sym} 1500 330 0 1 {name=l37 lab=p_n}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=QL1D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l38 lab=q1_p}
C {lab_pin.sym} 1780 300 0 0 {name=l39 lab=out_p}
C {lab_pin.sym} 1820 330 0 1 {name=l40 lab=L1_et}
C {lab_pin.sym} 1820 300 0 1 {name=l41 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=QL1D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2120 270 0 1 {name=l42 lab=q1_p}
C {lab_pin.sym} 2080 300 0 0 {name=l43 lab=sw_p}
C {lab_pin.sym} 2120 330 0 1 {name=l44 lab=L1_et}
C {lab_pin.sym} 2120 300 0 1 {name=l45 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=QL1R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=q1_n}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=vref}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=L1_et}
C {lab_pin.sym} 20 600 0 1 {name=l49 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 600 0 0 {name=QL1HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l50 lab=q1_p}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=q1_n}
C {lab_pin.sym} 320 630 0 1 {name=l52 lab=L1_eh}
C {lab_pin.sym} 320 600 0 1 {name=l53 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QL1HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 570 0 1 {name=l54 lab=q1_n}
C {lab_pin.sym} 580 600 0 0 {name=l55 lab=q1_p}
C {lab_pin.sym} 620 630 0 1 {name=l56 lab=L1_eh}
C {lab_pin.sym} 620 600 0 1 {name=l57 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 600 0 0 {name=QL1CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l58 lab=L1_et}
C {lab_pin.sym} 880 600 0 0 {name=l59 lab=ck_n}
C {lab_pin.sym} 920 630 0 1 {name=l60 lab=L1_ec}
C {lab_pin.sym} 920 600 0 1 {name=l61 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QL1CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=L1_eh}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=ck_p}
C {lab_pin.sym} 1220 630 0 1 {name=l64 lab=L1_ec}
C {lab_pin.sym} 1220 600 0 1 {name=l65 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=QTL1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l66 lab=L1_ec}
C {lab_pin.sym} 1480 600 0 0 {name=l67 lab=vbcml}
C {lab_pin.sym} 1520 630 0 1 {name=l68 lab=L1_re}
C {lab_pin.sym} 1520 600 0 1 {name=l69 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=RTL1 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 1 {name=l70 lab=L1_re}
C {lab_pin.sym} 1800 630 0 1 {name=l71 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 600 0 0 {name=RL1P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 570 0 1 {name=l72 lab=vdd18}
C {lab_pin.sym} 2100 630 0 1 {name=l73 lab=q1_n}
C {sg13g2_pr/rppd.sym} 0 900 0 0 {name=RL1N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 1 {name=l74 lab=vdd18}
C {lab_pin.sym} 0 930 0 1 {name=l75 lab=q1_p}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CL1q1_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 870 0 1 {name=l76 lab=q1_n}
C {lab_pin.sym} 300 930 0 1 {name=l77 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CL1q1_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 870 0 1 {name=l78 lab=q1_p}
C {lab_pin.sym} 600 930 0 1 {name=l79 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=QL2DP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l80 lab=out_n}
C {lab_pin.sym} 880 900 0 0 {name=l81 lab=q1_p}
C {lab_pin.sym} 920 930 0 1 {name=l82 lab=L2_et}
C {lab_pin.sym} 920 900 0 1 {name=l83 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=QL2DN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 870 0 1 {name=l84 lab=out_p}
C {lab_pin.sym} 1180 900 0 0 {name=l85 lab=q1_n}
C {lab_pin.sym} 1220 930 0 1 {name=l86 lab=L2_et}
C {lab_pin.sym} 1220 900 0 1 {name=l87 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 900 0 0 {name=QL2HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l88 lab=out_n}
C {lab_pin.sym} 1480 900 0 0 {name=l89 lab=out_p}
C {lab_pin.sym} 1520 930 0 1 {name=l90 lab=L2_eh}
C {lab_pin.sym} 1520 900 0 1 {name=l91 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 900 0 0 {name=QL2HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 870 0 1 {name=l92 lab=out_p}
C {lab_pin.sym} 1780 900 0 0 {name=l93 lab=out_n}
C {lab_pin.sym} 1820 930 0 1 {name=l94 lab=L2_eh}
C {lab_pin.sym} 1820 900 0 1 {name=l95 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 900 0 0 {name=QL2CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 1 {name=l96 lab=L2_et}
C {lab_pin.sym} 2080 900 0 0 {name=l97 lab=ck_p}
C {lab_pin.sym} 2120 930 0 1 {name=l98 lab=L2_ec}
C {lab_pin.sym} 2120 900 0 1 {name=l99 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=QL2CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1170 0 1 {name=l100 lab=L2_eh}
C {lab_pin.sym} -20 1200 0 0 {name=l101 lab=ck_n}
C {lab_pin.sym} 20 1230 0 1 {name=l102 lab=L2_ec}
C {lab_pin.sym} 20 1200 0 1 {name=l103 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1200 0 0 {name=QTL2 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l104 lab=L2_ec}
C {lab_pin.sym} 280 1200 0 0 {name=l105 lab=vbcml}
C {lab_pin.sym} 320 1230 0 1 {name=l106 lab=L2_re}
C {lab_pin.sym} 320 1200 0 1 {name=l107 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=RTL2 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l108 lab=L2_re}
C {lab_pin.sym} 600 1230 0 1 {name=l109 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1200 0 0 {name=RL2P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l110 lab=vdd18}
C {lab_pin.sym} 900 1230 0 1 {name=l111 lab=out_p}
C {sg13g2_pr/rppd.sym} 1200 1200 0 0 {name=RL2N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=l112 lab=vdd18}
C {lab_pin.sym} 1200 1230 0 1 {name=l113 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=CL2out_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 1 {name=l114 lab=out_p}
C {lab_pin.sym} 1500 1230 0 1 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1200 0 0 {name=CL2out_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 1 {name=l116 lab=out_n}
C {lab_pin.sym} 1800 1230 0 1 {name=l117 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1200 0 0 {name=QL3D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 2140 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l118 lab=mod_out_p}
C {lab_pin.sym} 2080 1200 0 0 {name=l119 lab=mod_in_n}
C {lab_pin.sym} 2120 1230 0 1 {name=l120 lab=L3_et}
C {lab_pin.sym} 2120 1200 0 1 {name=l121 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=QL3D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 1470 0 1 {name=l122 lab=mod_out_p}
C {lab_pin.sym} -20 1500 0 0 {name=l123 lab=out_n}
C {lab_pin.sym} 20 1530 0 1 {name=l124 lab=L3_et}
C {lab_pin.sym} 20 1500 0 1 {name=l125 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1500 0 0 {name=QL3R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l126 lab=mod_out_n}
C {lab_pin.sym} 280 1500 0 0 {name=l127 lab=vref}
C {lab_pin.sym} 320 1530 0 1 {name=l128 lab=L3_et}
C {lab_pin.sym} 320 1500 0 1 {name=l129 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=QL3HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l130 lab=mod_out_p}
C {lab_pin.sym} 580 1500 0 0 {name=l131 lab=mod_out_n}
C {lab_pin.sym} 620 1530 0 1 {name=l132 lab=L3_eh}
C {lab_pin.sym} 620 1500 0 1 {name=l133 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 1500 0 0 {name=QL3HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 1470 0 1 {name=l134 lab=mod_out_n}
C {lab_pin.sym} 880 1500 0 0 {name=l135 lab=mod_out_p}
C {lab_pin.sym} 920 1530 0 1 {name=l136 lab=L3_eh}
C {lab_pin.sym} 920 1500 0 1 {name=l137 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=QL3CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l138 lab=L3_et}
C {lab_pin.sym} 1180 1500 0 0 {name=l139 lab=ck_n}
C {lab_pin.sym} 1220 1530 0 1 {name=l140 lab=L3_ec}
C {lab_pin.sym} 1220 1500 0 1 {name=l141 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=QL3CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1470 0 1 {name=l142 lab=L3_eh}
C {lab_pin.sym} 1480 1500 0 0 {name=l143 lab=ck_p}
C {lab_pin.sym} 1520 1530 0 1 {name=l144 lab=L3_ec}
C {lab_pin.sym} 1520 1500 0 1 {name=l145 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=QTL3 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 1 {name=l146 lab=L3_ec}
C {lab_pin.sym} 1780 1500 0 0 {name=l147 lab=vbcml}
C {lab_pin.sym} 1820 1530 0 1 {name=l148 lab=L3_re}
C {lab_pin.sym} 1820 1500 0 1 {name=l149 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 1500 0 0 {name=RTL3 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1470 0 1 {name=l150 lab=L3_re}
C {lab_pin.sym} 2100 1530 0 1 {name=l151 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=RL3P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 1 {name=l152 lab=vdd18}
C {lab_pin.sym} 0 1830 0 1 {name=l153 lab=mod_out_n}
C {sg13g2_pr/rppd.sym} 300 1800 0 0 {name=RL3N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1770 0 1 {name=l154 lab=vdd18}
C {lab_pin.sym} 300 1830 0 1 {name=l155 lab=mod_out_p}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CL3mod_out_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 1 {name=l156 lab=mod_out_n}
C {lab_pin.sym} 600 1830 0 1 {name=l157 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CL3mod_out_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 1 {name=l158 lab=mod_out_p}
C {lab_pin.sym} 900 1830 0 1 {name=l159 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1800 0 0 {name=QL4D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l160 lab=sw_p}
C {lab_pin.sym} 1180 1800 0 0 {name=l161 lab=mod_out_n}
C {lab_pin.sym} 1220 1830 0 1 {name=l162 lab=L4_et}
C {lab_pin.sym} 1220 1800 0 1 {name=l163 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1800 0 0 {name=QL4D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1520 1770 0 1 {name=l164 lab=sw_p}
C {lab_pin.sym} 1480 1800 0 0 {name=l165 lab=p_n}
C {lab_pin.sym} 1520 1830 0 1 {name=l166 lab=L4_et}
C {lab_pin.sym} 1520 1800 0 1 {name=l167 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1800 0 0 {name=QL4R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1770 0 1 {name=l168 lab=sw_n}
C {lab_pin.sym} 1780 1800 0 0 {name=l169 lab=vref}
C {lab_pin.sym} 1820 1830 0 1 {name=l170 lab=L4_et}
C {lab_pin.sym} 1820 1800 0 1 {name=l171 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1800 0 0 {name=QL4HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 2140 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l172 lab=sw_p}
C {lab_pin.sym} 2080 1800 0 0 {name=l173 lab=sw_n}
C {lab_pin.sym} 2120 1830 0 1 {name=l174 lab=L4_eh}
C {lab_pin.sym} 2120 1800 0 1 {name=l175 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 2100 0 0 {name=QL4HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 2070 0 1 {name=l176 lab=sw_n}
C {lab_pin.sym} -20 2100 0 0 {name=l177 lab=sw_p}
C {lab_pin.sym} 20 2130 0 1 {name=l178 lab=L4_eh}
C {lab_pin.sym} 20 2100 0 1 {name=l179 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 2100 0 0 {name=QL4CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 1 {name=l180 lab=L4_et}
C {lab_pin.sym} 280 2100 0 0 {name=l181 lab=ck_p}
C {lab_pin.sym} 320 2130 0 1 {name=l182 lab=L4_ec}
C {lab_pin.sym} 320 2100 0 1 {name=l183 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2100 0 0 {name=QL4CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 2070 0 1 {name=l184 lab=L4_eh}
C {lab_pin.sym} 580 2100 0 0 {name=l185 lab=ck_n}
C {lab_pin.sym} 620 2130 0 1 {name=l186 lab=L4_ec}
C {lab_pin.sym} 620 2100 0 1 {name=l187 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2100 0 0 {name=QTL4 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 940 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 1 {name=l188 lab=L4_ec}
C {lab_pin.sym} 880 2100 0 0 {name=l189 lab=vbcml}
C {lab_pin.sym} 920 2130 0 1 {name=l190 lab=L4_re}
C {lab_pin.sym} 920 2100 0 1 {name=l191 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 2100 0 0 {name=RTL4 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2070 0 1 {name=l192 lab=L4_re}
C {lab_pin.sym} 1200 2130 0 1 {name=l193 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 2100 0 0 {name=RL4P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 1540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2070 0 1 {name=l194 lab=vdd18}
C {lab_pin.sym} 1500 2130 0 1 {name=l195 lab=sw_n}
C {sg13g2_pr/rppd.sym} 1800 2100 0 0 {name=RL4N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2070 0 1 {name=l196 lab=vdd18}
C {lab_pin.sym} 1800 2130 0 1 {name=l197 lab=sw_p}
C {sg13g2_pr/cap_cpara.sym} 2100 2100 0 0 {name=CL4sw_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 2140 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2070 0 1 {name=l198 lab=sw_n}
C {lab_pin.sym} 2100 2130 0 1 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2400 0 0 {name=CL4sw_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l200 lab=sw_p}
C {lab_pin.sym} 0 2430 0 1 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=Cck_p model=cparasitic C=8f spiceprefix=X}
T {clock wire to four latches} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2370 0 1 {name=l202 lab=ck_p}
C {lab_pin.sym} 300 2430 0 1 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=Cck_n model=cparasitic C=8f spiceprefix=X}
T {clock wire to four latches} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2370 0 1 {name=l204 lab=ck_n}
C {lab_pin.sym} 600 2430 0 1 {name=l205 lab=vss}
C {sg13g2_pr/rppd.sym} 900 2400 0 0 {name=RHO w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2.7 kOhm: out_p 0.45 V under its low level} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2370 0 1 {name=l206 lab=out_p}
C {lab_pin.sym} 900 2430 0 1 {name=l207 lab=ho}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 2400 0 0 {name=MHO l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: drain sees vdd18 when off} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l208 lab=ho}
C {lab_pin.sym} 1180 2400 0 0 {name=l209 lab=hold}
C {lab_pin.sym} 1220 2430 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l211 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 2400 0 0 {name=RHS w=1e-6 l=10e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {out and sw only: latches 1 and 3 are transparent while held} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2370 0 1 {name=l212 lab=sw_p}
C {lab_pin.sym} 1500 2430 0 1 {name=l213 lab=hs}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2400 0 0 {name=MHS l=0.45e-6 w=10e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MHO} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2370 0 1 {name=l214 lab=hs}
C {lab_pin.sym} 1780 2400 0 0 {name=l215 lab=hold}
C {lab_pin.sym} 1820 2430 0 1 {name=l216 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l217 lab=vss}
