v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=restart}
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
C {lab_pin.sym} 900 30 0 1 {name=l9 lab=vss}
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
C {lab_pin.sym} 2100 30 0 1 {name=l19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 300 0 0 {name=Qm model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l20 lab=me}
C {lab_pin.sym} -20 300 0 0 {name=l21 lab=vbcml}
C {lab_pin.sym} 20 330 0 1 {name=l22 lab=em}
C {lab_pin.sym} 20 300 0 1 {name=l23 lab=vss}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=Rm w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l24 lab=em}
C {lab_pin.sym} 300 330 0 1 {name=l25 lab=vss}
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
C {lab_pin.sym} 1180 300 0 0 {name=l35 lab=out_n}
C {lab_pin.sym} 1220 330 0 1 {name=l36 lab=mt}
C {lab_pin.sym} 1220 300 0 1 {name=l37 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1500 300 0 0 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmd1} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l38 lab=qm_p}
C {lab_pin.sym} 1480 300 0 0 {name=l39 lab=out_p}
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
C {lab_pin.sym} 1800 630 0 1 {name=l65 lab=vss}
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
C {lab_pin.sym} 320 870 0 1 {name=l74 lab=out_n}
C {lab_pin.sym} 280 900 0 0 {name=l75 lab=qm_p}
C {lab_pin.sym} 320 930 0 1 {name=l76 lab=lt}
C {lab_pin.sym} 320 900 0 1 {name=l77 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 900 0 0 {name=Qld2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qld1} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l78 lab=out_p}
C {lab_pin.sym} 580 900 0 0 {name=l79 lab=qm_n}
C {lab_pin.sym} 620 930 0 1 {name=l80 lab=lt}
C {lab_pin.sym} 620 900 0 1 {name=l81 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 900 0 0 {name=Qlh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l82 lab=out_n}
C {lab_pin.sym} 880 900 0 0 {name=l83 lab=out_p}
C {lab_pin.sym} 920 930 0 1 {name=l84 lab=lh}
C {lab_pin.sym} 920 900 0 1 {name=l85 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 900 0 0 {name=Qlh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlh1} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l86 lab=out_p}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=out_n}
C {lab_pin.sym} 1220 930 0 1 {name=l88 lab=lh}
C {lab_pin.sym} 1220 900 0 1 {name=l89 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 900 0 0 {name=Rlp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 1 {name=l90 lab=vdd18}
C {lab_pin.sym} 1500 930 0 1 {name=l91 lab=out_p}
C {sg13g2_pr/rppd.sym} 1800 900 0 0 {name=Rln w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rlp} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 1 {name=l92 lab=vdd18}
C {lab_pin.sym} 1800 930 0 1 {name=l93 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 2100 900 0 0 {name=Clwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 870 0 1 {name=l94 lab=out_p}
C {lab_pin.sym} 2100 930 0 1 {name=l95 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Clwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l96 lab=out_n}
C {lab_pin.sym} 0 1230 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=Clwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 1 {name=l98 lab=le}
C {lab_pin.sym} 300 1230 0 1 {name=l99 lab=vss}
C {sg13g2_pr/rppd.sym} 600 1200 0 0 {name=Rr w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {600 Ohm: master low by 0.5 V} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l100 lab=qm_p}
C {lab_pin.sym} 600 1230 0 1 {name=l101 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1200 0 0 {name=Mr l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: drain sees vdd18 when off} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l102 lab=rs}
C {lab_pin.sym} 880 1200 0 0 {name=l103 lab=restart}
C {lab_pin.sym} 920 1230 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cwck1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=l106 lab=ck_p}
C {lab_pin.sym} 1200 1230 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1200 0 0 {name=Cwck2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 1 {name=l108 lab=ck_n}
C {lab_pin.sym} 1500 1230 0 1 {name=l109 lab=vss}
