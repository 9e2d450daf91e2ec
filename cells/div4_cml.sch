v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=in_p}
C {ipin.sym} -400 -300 0 0 {name=p1005 lab=in_n}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=out_p}
C {opin.sym} -400 -260 0 0 {name=p1007 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rsp w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.7 kOhm: 0.37 V shift at 100 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=l0 lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=l1 lab=ck_p}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=Csp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {bypass, 150 fF against 25 fF at the pair} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l2 lab=in_p}
C {lab_pin.sym} 300 30 0 1 {name=l3 lab=ck_p}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Qspk model=npn13G2 spiceprefix=X Nx=1}
T {unit sink for the shift} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l4 lab=ck_p}
C {lab_pin.sym} 580 0 0 0 {name=l5 lab=vbcml}
C {lab_pin.sym} 620 30 0 1 {name=l6 lab=espk}
C {lab_pin.sym} 620 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=Rspk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l8 lab=espk}
C {lab_pin.sym} 900 30 0 1 {name=l9 lab=foot}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=Rsn w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rsp} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l10 lab=in_n}
C {lab_pin.sym} 1200 30 0 1 {name=l11 lab=ck_n}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=Csn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {matches Csp} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l12 lab=in_n}
C {lab_pin.sym} 1500 30 0 1 {name=l13 lab=ck_n}
C {sg13g2_pr/npn13G2.sym} 1800 0 0 0 {name=Qsnk model=npn13G2 spiceprefix=X Nx=1}
T {matches Qspk} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l14 lab=ck_n}
C {lab_pin.sym} 1780 0 0 0 {name=l15 lab=vbcml}
C {lab_pin.sym} 1820 30 0 1 {name=l16 lab=esnk}
C {lab_pin.sym} 1820 0 0 1 {name=l17 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=Rsnk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l18 lab=esnk}
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=foot}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qm model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=me}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=vbcml}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=em}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rm w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l24 lab=em}
C {lab_pin.sym} 300 330 0 1 {name=l25 lab=foot}
C {sg13g2_pr/npn13G2.sym} 600 300 0 0 {name=Qmc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l26 lab=mt}
C {lab_pin.sym} 580 300 0 0 {name=l27 lab=ck_p}
C {lab_pin.sym} 620 330 0 1 {name=l28 lab=me}
C {lab_pin.sym} 620 300 0 1 {name=l29 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 300 0 0 {name=Qmc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmc1} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l30 lab=mh}
C {lab_pin.sym} 880 300 0 0 {name=l31 lab=ck_n}
C {lab_pin.sym} 920 330 0 1 {name=l32 lab=me}
C {lab_pin.sym} 920 300 0 1 {name=l33 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Qmd1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l34 lab=qm_n}
C {lab_pin.sym} 1180 300 0 0 {name=l35 lab=h_n}
C {lab_pin.sym} 1220 330 0 1 {name=l36 lab=mt}
C {lab_pin.sym} 1220 300 0 1 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmd1} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l38 lab=qm_p}
C {lab_pin.sym} 1480 300 0 0 {name=l39 lab=h_p}
C {lab_pin.sym} 1520 330 0 1 {name=l40 lab=mt}
C {lab_pin.sym} 1520 300 0 1 {name=l41 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 300 0 0 {name=Qmh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l42 lab=qm_n}
C {lab_pin.sym} 1780 300 0 0 {name=l43 lab=qm_p}
C {lab_pin.sym} 1820 330 0 1 {name=l44 lab=mh}
C {lab_pin.sym} 1820 300 0 1 {name=l45 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 300 0 0 {name=Qmh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmh1} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 270 0 1 {name=l46 lab=qm_p}
C {lab_pin.sym} 2080 300 0 0 {name=l47 lab=qm_n}
C {lab_pin.sym} 2120 330 0 1 {name=l48 lab=mh}
C {lab_pin.sym} 2120 300 0 1 {name=l49 lab=vss}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=Rmp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l50 lab=vdd18}
C {lab_pin.sym} 0 630 0 1 {name=l51 lab=qm_p}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=Rmn w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rmp} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l52 lab=vdd18}
C {lab_pin.sym} 300 630 0 1 {name=l53 lab=qm_n}
C {sg13g2_pr/cap_cpara.sym} 600 600 0 0 {name=Cmwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 1 {name=l54 lab=qm_p}
C {lab_pin.sym} 600 630 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cmwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 1 {name=l56 lab=qm_n}
C {lab_pin.sym} 900 630 0 1 {name=l57 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=Cmwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=l58 lab=me}
C {lab_pin.sym} 1200 630 0 1 {name=l59 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 600 0 0 {name=Ql model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l60 lab=le}
C {lab_pin.sym} 1480 600 0 0 {name=l61 lab=vbcml}
C {lab_pin.sym} 1520 630 0 1 {name=l62 lab=el}
C {lab_pin.sym} 1520 600 0 1 {name=l63 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 600 0 0 {name=Rl w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 1 {name=l64 lab=el}
C {lab_pin.sym} 1800 630 0 1 {name=l65 lab=foot}
C {sg13g2_pr/npn13G2.sym} 2100 600 0 0 {name=Qlc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l66 lab=lt}
C {lab_pin.sym} 2080 600 0 0 {name=l67 lab=ck_n}
C {lab_pin.sym} 2120 630 0 1 {name=l68 lab=le}
C {lab_pin.sym} 2120 600 0 1 {name=l69 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 900 0 0 {name=Qlc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlc1} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l70 lab=lh}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=ck_p}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=le}
C {lab_pin.sym} 20 900 0 1 {name=l73 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 900 0 0 {name=Qld1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l74 lab=h_n}
C {lab_pin.sym} 280 900 0 0 {name=l75 lab=qm_p}
C {lab_pin.sym} 320 930 0 1 {name=l76 lab=lt}
C {lab_pin.sym} 320 900 0 1 {name=l77 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Qld2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qld1} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l78 lab=h_p}
C {lab_pin.sym} 580 900 0 0 {name=l79 lab=qm_n}
C {lab_pin.sym} 620 930 0 1 {name=l80 lab=lt}
C {lab_pin.sym} 620 900 0 1 {name=l81 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=Qlh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l82 lab=h_n}
C {lab_pin.sym} 880 900 0 0 {name=l83 lab=h_p}
C {lab_pin.sym} 920 930 0 1 {name=l84 lab=lh}
C {lab_pin.sym} 920 900 0 1 {name=l85 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Qlh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlh1} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l86 lab=h_p}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=h_n}
C {lab_pin.sym} 1220 930 0 1 {name=l88 lab=lh}
C {lab_pin.sym} 1220 900 0 1 {name=l89 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rlp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 1 {name=l90 lab=vdd18}
C {lab_pin.sym} 1500 930 0 1 {name=l91 lab=h_p}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=Rln w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rlp} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 1 {name=l92 lab=vdd18}
C {lab_pin.sym} 1800 930 0 1 {name=l93 lab=h_n}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=Clwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 870 0 1 {name=l94 lab=h_p}
C {lab_pin.sym} 2100 930 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Clwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l96 lab=h_n}
C {lab_pin.sym} 0 1230 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=Clwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 1 {name=l98 lab=le}
C {lab_pin.sym} 300 1230 0 1 {name=l99 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rup w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.7 kOhm: 0.37 V shift at 100 uA} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l100 lab=h_p}
C {lab_pin.sym} 600 1230 0 1 {name=l101 lab=k_p}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=Cup model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {bypass, 150 fF against 25 fF at the pair} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l102 lab=h_p}
C {lab_pin.sym} 900 1230 0 1 {name=l103 lab=k_p}
C {sg13g2_pr/npn13G2.sym} 1200 1200 0 0 {name=Qupk model=npn13G2 spiceprefix=X Nx=1}
T {unit sink for the shift} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l104 lab=k_p}
C {lab_pin.sym} 1180 1200 0 0 {name=l105 lab=vbcml}
C {lab_pin.sym} 1220 1230 0 1 {name=l106 lab=eupk}
C {lab_pin.sym} 1220 1200 0 1 {name=l107 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 1200 0 0 {name=Rupk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 1 {name=l108 lab=eupk}
C {lab_pin.sym} 1500 1230 0 1 {name=l109 lab=foot}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=Run w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rup} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 1 {name=l110 lab=h_n}
C {lab_pin.sym} 1800 1230 0 1 {name=l111 lab=k_n}
C {sg13g2_pr/cap_cmim.sym} 2100 1200 0 0 {name=Cun model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {matches Cup} 2140 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1170 0 1 {name=l112 lab=h_n}
C {lab_pin.sym} 2100 1230 0 1 {name=l113 lab=k_n}
C {sg13g2_pr/npn13G2.sym} 0 1500 0 0 {name=Qunk model=npn13G2 spiceprefix=X Nx=1}
T {matches Qupk} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l114 lab=k_n}
C {lab_pin.sym} -20 1500 0 0 {name=l115 lab=vbcml}
C {lab_pin.sym} 20 1530 0 1 {name=l116 lab=eunk}
C {lab_pin.sym} 20 1500 0 1 {name=l117 lab=vss}
C {sg13g2_pr/rppd.sym} 300 1500 0 0 {name=Runk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1470 0 1 {name=l118 lab=eunk}
C {lab_pin.sym} 300 1530 0 1 {name=l119 lab=foot}
C {sg13g2_pr/npn13G2.sym} 600 1500 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: latch tail} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l120 lab=ae}
C {lab_pin.sym} 580 1500 0 0 {name=l121 lab=vbcml}
C {lab_pin.sym} 620 1530 0 1 {name=l122 lab=ea}
C {lab_pin.sym} 620 1500 0 1 {name=l123 lab=vss}
C {sg13g2_pr/rppd.sym} 900 1500 0 0 {name=Ra w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {3 x unit tail, 300 uA} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1470 0 1 {name=l124 lab=ea}
C {lab_pin.sym} 900 1530 0 1 {name=l125 lab=foot}
C {sg13g2_pr/npn13G2.sym} 1200 1500 0 0 {name=Qac1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l126 lab=at}
C {lab_pin.sym} 1180 1500 0 0 {name=l127 lab=k_p}
C {lab_pin.sym} 1220 1530 0 1 {name=l128 lab=ae}
C {lab_pin.sym} 1220 1500 0 1 {name=l129 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 1500 0 0 {name=Qac2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qac1} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 1 {name=l130 lab=ah}
C {lab_pin.sym} 1480 1500 0 0 {name=l131 lab=k_n}
C {lab_pin.sym} 1520 1530 0 1 {name=l132 lab=ae}
C {lab_pin.sym} 1520 1500 0 1 {name=l133 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 1500 0 0 {name=Qad1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 1 {name=l134 lab=qa_n}
C {lab_pin.sym} 1780 1500 0 0 {name=l135 lab=out_n}
C {lab_pin.sym} 1820 1530 0 1 {name=l136 lab=at}
C {lab_pin.sym} 1820 1500 0 1 {name=l137 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Qad2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qad1} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1470 0 1 {name=l138 lab=qa_p}
C {lab_pin.sym} 2080 1500 0 0 {name=l139 lab=out_p}
C {lab_pin.sym} 2120 1530 0 1 {name=l140 lab=at}
C {lab_pin.sym} 2120 1500 0 1 {name=l141 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1800 0 0 {name=Qah1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l142 lab=qa_n}
C {lab_pin.sym} -20 1800 0 0 {name=l143 lab=qa_p}
C {lab_pin.sym} 20 1830 0 1 {name=l144 lab=ah}
C {lab_pin.sym} 20 1800 0 1 {name=l145 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 1800 0 0 {name=Qah2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qah1} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 1 {name=l146 lab=qa_p}
C {lab_pin.sym} 280 1800 0 0 {name=l147 lab=qa_n}
C {lab_pin.sym} 320 1830 0 1 {name=l148 lab=ah}
C {lab_pin.sym} 320 1800 0 1 {name=l149 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1800 0 0 {name=Rap w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 300 uA} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 1 {name=l150 lab=vdd18}
C {lab_pin.sym} 600 1830 0 1 {name=l151 lab=qa_p}
C {sg13g2_pr/rppd.sym} 900 1800 0 0 {name=Ran w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rap} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 1 {name=l152 lab=vdd18}
C {lab_pin.sym} 900 1830 0 1 {name=l153 lab=qa_n}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=Cawp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 1 {name=l154 lab=qa_p}
C {lab_pin.sym} 1200 1830 0 1 {name=l155 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=Cawn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1540 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1770 0 1 {name=l156 lab=qa_n}
C {lab_pin.sym} 1500 1830 0 1 {name=l157 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=Cawe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1770 0 1 {name=l158 lab=ae}
C {lab_pin.sym} 1800 1830 0 1 {name=l159 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2100 1800 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: latch tail} 2140 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l160 lab=be}
C {lab_pin.sym} 2080 1800 0 0 {name=l161 lab=vbcml}
C {lab_pin.sym} 2120 1830 0 1 {name=l162 lab=eb}
C {lab_pin.sym} 2120 1800 0 1 {name=l163 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2100 0 0 {name=Rb w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {3 x unit tail, 300 uA} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2070 0 1 {name=l164 lab=eb}
C {lab_pin.sym} 0 2130 0 1 {name=l165 lab=foot}
C {sg13g2_pr/npn13G2.sym} 300 2100 0 0 {name=Qbc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 1 {name=l166 lab=bt}
C {lab_pin.sym} 280 2100 0 0 {name=l167 lab=k_n}
C {lab_pin.sym} 320 2130 0 1 {name=l168 lab=be}
C {lab_pin.sym} 320 2100 0 1 {name=l169 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 2100 0 0 {name=Qbc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbc1} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 1 {name=l170 lab=bh}
C {lab_pin.sym} 580 2100 0 0 {name=l171 lab=k_p}
C {lab_pin.sym} 620 2130 0 1 {name=l172 lab=be}
C {lab_pin.sym} 620 2100 0 1 {name=l173 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 2100 0 0 {name=Qbd1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 940 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 1 {name=l174 lab=out_n}
C {lab_pin.sym} 880 2100 0 0 {name=l175 lab=qa_p}
C {lab_pin.sym} 920 2130 0 1 {name=l176 lab=bt}
C {lab_pin.sym} 920 2100 0 1 {name=l177 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 2100 0 0 {name=Qbd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbd1} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l178 lab=out_p}
C {lab_pin.sym} 1180 2100 0 0 {name=l179 lab=qa_n}
C {lab_pin.sym} 1220 2130 0 1 {name=l180 lab=bt}
C {lab_pin.sym} 1220 2100 0 1 {name=l181 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 2100 0 0 {name=Qbh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 1540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 1 {name=l182 lab=out_n}
C {lab_pin.sym} 1480 2100 0 0 {name=l183 lab=out_p}
C {lab_pin.sym} 1520 2130 0 1 {name=l184 lab=bh}
C {lab_pin.sym} 1520 2100 0 1 {name=l185 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 2100 0 0 {name=Qbh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbh1} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 1 {name=l186 lab=out_p}
C {lab_pin.sym} 1780 2100 0 0 {name=l187 lab=out_n}
C {lab_pin.sym} 1820 2130 0 1 {name=l188 lab=bh}
C {lab_pin.sym} 1820 2100 0 1 {name=l189 lab=vss}
C {sg13g2_pr/rppd.sym} 2100 2100 0 0 {name=Rbp w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 300 uA} 2140 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2070 0 1 {name=l190 lab=vdd18}
C {lab_pin.sym} 2100 2130 0 1 {name=l191 lab=out_p}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=Rbn w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rbp} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l192 lab=vdd18}
C {lab_pin.sym} 0 2430 0 1 {name=l193 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 300 2400 0 0 {name=Cbwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2370 0 1 {name=l194 lab=out_p}
C {lab_pin.sym} 300 2430 0 1 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=Cbwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2370 0 1 {name=l196 lab=out_n}
C {lab_pin.sym} 600 2430 0 1 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=Cbwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2370 0 1 {name=l198 lab=be}
C {lab_pin.sym} 900 2430 0 1 {name=l199 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=Men l=0.13e-6 w=5e-6 ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
T {100 um: 25 mV drop at 2.6 mA} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l200 lab=foot}
C {lab_pin.sym} 1180 2400 0 0 {name=l201 lab=en}
C {lab_pin.sym} 1220 2430 0 1 {name=l202 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2400 0 0 {name=Cwck1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2370 0 1 {name=l204 lab=ck_p}
C {lab_pin.sym} 1500 2430 0 1 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2400 0 0 {name=Cwck2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 2370 0 1 {name=l206 lab=ck_n}
C {lab_pin.sym} 1800 2430 0 1 {name=l207 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2400 0 0 {name=Cwk1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 2140 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 2370 0 1 {name=l208 lab=k_p}
C {lab_pin.sym} 2100 2430 0 1 {name=l209 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=Cwk2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 1 {name=l210 lab=k_n}
C {lab_pin.sym} 0 2730 0 1 {name=l211 lab=vss}
