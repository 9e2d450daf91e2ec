v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vdd12}
C {iopin.sym} -400 -360 0 0 {name=p1002 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=vbcml}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=in_p}
C {ipin.sym} -400 -300 0 0 {name=p1005 lab=in_n}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=out}
C {ipin.sym} -400 -260 0 0 {name=p1007 lab=en}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=b_n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 0 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=b_p}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=in_n}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=e}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=e}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vbcml}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=re}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -30 0 1 {name=l12 lab=re}
C {lab_pin.sym} 900 30 0 1 {name=l13 lab=rt}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.4 V swing at 200 uA} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l14 lab=vdd18}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=b_p}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RN w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.4 V swing at 200 uA} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l16 lab=vdd18}
C {lab_pin.sym} 1500 30 0 1 {name=l17 lab=b_n}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=CCp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: small loss into the gate} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 lab=b_p}
C {lab_pin.sym} 1800 30 0 1 {name=l19 lab=a_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=MN1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at the trip point} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l20 lab=y_p}
C {lab_pin.sym} 2080 0 0 0 {name=l21 lab=a_p}
C {lab_pin.sym} 2120 30 0 1 {name=l22 lab=vf}
C {lab_pin.sym} 2120 0 0 1 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MP1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point near 0.6 V} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l24 lab=vh}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=a_p}
C {lab_pin.sym} 20 330 0 1 {name=l26 lab=y_p}
C {lab_pin.sym} 20 300 0 1 {name=l27 lab=vdd12}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=RFp w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {26 kOhm: bias, 4 ns with CC} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l28 lab=a_p}
C {lab_pin.sym} 300 330 0 1 {name=l29 lab=y_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MN2p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.2 um: trips low, so a held input rests at out low} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l30 lab=z_p}
C {lab_pin.sym} 580 300 0 0 {name=l31 lab=y_p}
C {lab_pin.sym} 620 330 0 1 {name=l32 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=MP2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second gain stage} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l34 lab=vdd12}
C {lab_pin.sym} 880 300 0 0 {name=l35 lab=y_p}
C {lab_pin.sym} 920 330 0 1 {name=l36 lab=z_p}
C {lab_pin.sym} 920 300 0 1 {name=l37 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1200 300 0 0 {name=Ca_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 270 0 1 {name=l38 lab=a_p}
C {lab_pin.sym} 1200 330 0 1 {name=l39 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 300 0 0 {name=Cy_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l40 lab=y_p}
C {lab_pin.sym} 1500 330 0 1 {name=l41 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=Cz_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 270 0 1 {name=l42 lab=z_p}
C {lab_pin.sym} 1800 330 0 1 {name=l43 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 300 0 0 {name=CCn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: small loss into the gate} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 270 0 1 {name=l44 lab=b_n}
C {lab_pin.sym} 2100 330 0 1 {name=l45 lab=a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MN1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at the trip point} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l46 lab=y_n}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=a_n}
C {lab_pin.sym} 20 630 0 1 {name=l48 lab=vf}
C {lab_pin.sym} 20 600 0 1 {name=l49 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MP1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point near 0.6 V} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l50 lab=vh}
C {lab_pin.sym} 280 600 0 0 {name=l51 lab=a_n}
C {lab_pin.sym} 320 630 0 1 {name=l52 lab=y_n}
C {lab_pin.sym} 320 600 0 1 {name=l53 lab=vdd12}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=RFn w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {26 kOhm: bias, 4 ns with CC} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 1 {name=l54 lab=a_n}
C {lab_pin.sym} 600 630 0 1 {name=l55 lab=y_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MN2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second gain stage} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l56 lab=z_n}
C {lab_pin.sym} 880 600 0 0 {name=l57 lab=y_n}
C {lab_pin.sym} 920 630 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MP2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second gain stage} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l60 lab=vdd12}
C {lab_pin.sym} 1180 600 0 0 {name=l61 lab=y_n}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=z_n}
C {lab_pin.sym} 1220 600 0 1 {name=l63 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1500 600 0 0 {name=Ca_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 1 {name=l64 lab=a_n}
C {lab_pin.sym} 1500 630 0 1 {name=l65 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=Cy_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 1 {name=l66 lab=y_n}
C {lab_pin.sym} 1800 630 0 1 {name=l67 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=Cz_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 570 0 1 {name=l68 lab=z_n}
C {lab_pin.sym} 2100 630 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNKP l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, loses to stage two} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l70 lab=z_p}
C {lab_pin.sym} -20 900 0 0 {name=l71 lab=z_n}
C {lab_pin.sym} 20 930 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l73 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPKP l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l74 lab=vdd12}
C {lab_pin.sym} 280 900 0 0 {name=l75 lab=z_n}
C {lab_pin.sym} 320 930 0 1 {name=l76 lab=z_p}
C {lab_pin.sym} 320 900 0 1 {name=l77 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNKN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 870 0 1 {name=l78 lab=z_n}
C {lab_pin.sym} 580 900 0 0 {name=l79 lab=z_p}
C {lab_pin.sym} 620 930 0 1 {name=l80 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=MPKN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l82 lab=vdd12}
C {lab_pin.sym} 880 900 0 0 {name=l83 lab=z_p}
C {lab_pin.sym} 920 930 0 1 {name=l84 lab=z_n}
C {lab_pin.sym} 920 900 0 1 {name=l85 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a 2/3 cell or counter clock} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l86 lab=out}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=z_n}
C {lab_pin.sym} 1220 930 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balanced rise and fall} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l90 lab=vdd12}
C {lab_pin.sym} 1480 900 0 0 {name=l91 lab=z_n}
C {lab_pin.sym} 1520 930 0 1 {name=l92 lab=out}
C {lab_pin.sym} 1520 900 0 1 {name=l93 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same load on both sides} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 1 {name=l94 lab=dummy}
C {lab_pin.sym} 1780 900 0 0 {name=l95 lab=z_p}
C {lab_pin.sym} 1820 930 0 1 {name=l96 lab=vss}
C {lab_pin.sym} 1820 900 0 1 {name=l97 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same load on both sides} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 1 {name=l98 lab=vdd12}
C {lab_pin.sym} 2080 900 0 0 {name=l99 lab=z_p}
C {lab_pin.sym} 2120 930 0 1 {name=l100 lab=dummy}
C {lab_pin.sym} 2120 900 0 1 {name=l101 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Cb_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 1 {name=l102 lab=b_p}
C {lab_pin.sym} 0 1230 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1200 0 0 {name=Cb_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1170 0 1 {name=l104 lab=b_n}
C {lab_pin.sym} 300 1230 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=Cout model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l106 lab=out}
C {lab_pin.sym} 600 1230 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MEN l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {tail switch, costs 3 % of the tail current at slow} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l108 lab=rt}
C {lab_pin.sym} 880 1200 0 0 {name=l109 lab=en}
C {lab_pin.sym} 920 1230 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 920 1200 0 1 {name=l111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MNI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 1 {name=l112 lab=en_n}
C {lab_pin.sym} 1180 1200 0 0 {name=l113 lab=en}
C {lab_pin.sym} 1220 1230 0 1 {name=l114 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l116 lab=vdd12}
C {lab_pin.sym} 1480 1200 0 0 {name=l117 lab=en}
C {lab_pin.sym} 1520 1230 0 1 {name=l118 lab=en_n}
C {lab_pin.sym} 1520 1200 0 1 {name=l119 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=MPH l=0.13u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {first stage header, shared by both sides} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 1 {name=l120 lab=vdd12}
C {lab_pin.sym} 1780 1200 0 0 {name=l121 lab=en_n}
C {lab_pin.sym} 1820 1230 0 1 {name=l122 lab=vh}
C {lab_pin.sym} 1820 1200 0 1 {name=l123 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNF l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {first stage footer, shared by both sides} 2140 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l124 lab=vf}
C {lab_pin.sym} 2080 1200 0 0 {name=l125 lab=en}
C {lab_pin.sym} 2120 1230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MNA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {off: a_p to vss, so out rests high} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l128 lab=a_p}
C {lab_pin.sym} -20 1500 0 0 {name=l129 lab=en_n}
C {lab_pin.sym} 20 1530 0 1 {name=l130 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPA l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off: a_n to vdd12} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l132 lab=vdd12}
C {lab_pin.sym} 280 1500 0 0 {name=l133 lab=en}
C {lab_pin.sym} 320 1530 0 1 {name=l134 lab=a_n}
C {lab_pin.sym} 320 1500 0 1 {name=l135 lab=vdd12}
