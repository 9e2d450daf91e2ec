v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd12}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=p}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=in}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=mod_in}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=out}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=mod_out}
C {ipin.sym} -400 -260 0 0 {name=p1007 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock driver for four latches} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=ck_n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vdd12}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=ck_n}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock driver for four latches} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=ck_p}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=ck_n}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=vdd12}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=ck_n}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=ck_p}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=mod_in_n}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=mod_in}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd12}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=mod_in}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=mod_in_n}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=p_n}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=p}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=vdd12}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=p}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=p_n}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=vdd12}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=q2}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=d1_m}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MPB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 270 0 1 {name=l36 lab=d1_m}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=sw}
C {lab_pin.sym} 320 330 0 1 {name=l38 lab=d1}
C {lab_pin.sym} 320 300 0 1 {name=l39 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MNA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l40 lab=d1}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=q2}
C {lab_pin.sym} 620 330 0 1 {name=l42 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l43 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 270 0 1 {name=l44 lab=d1}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=sw}
C {lab_pin.sym} 920 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPL11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=vdd12}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=d1}
C {lab_pin.sym} 1220 330 0 1 {name=l50 lab=L1_pu}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 300 0 0 {name=MPL12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l52 lab=L1_pu}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=ck_p}
C {lab_pin.sym} 1520 330 0 1 {name=l54 lab=x1}
C {lab_pin.sym} 1520 300 0 1 {name=l55 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MNL12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l56 lab=x1}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=ck_n}
C {lab_pin.sym} 1820 330 0 1 {name=l58 lab=L1_pd}
C {lab_pin.sym} 1820 300 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 300 0 0 {name=MNL11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 270 0 1 {name=l60 lab=L1_pd}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=d1}
C {lab_pin.sym} 2120 330 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 2120 300 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPL13 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=vdd12}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=q1}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=L1_ku}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 600 0 0 {name=MPL14 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l68 lab=L1_ku}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=ck_n}
C {lab_pin.sym} 320 630 0 1 {name=l70 lab=x1}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNL14 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=l72 lab=x1}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=ck_p}
C {lab_pin.sym} 620 630 0 1 {name=l74 lab=L1_kd}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=MNL13 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l76 lab=L1_kd}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=q1}
C {lab_pin.sym} 920 630 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=q1}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=x1}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l84 lab=vdd12}
C {lab_pin.sym} 1480 600 0 0 {name=l85 lab=x1}
C {lab_pin.sym} 1520 630 0 1 {name=l86 lab=q1}
C {lab_pin.sym} 1520 600 0 1 {name=l87 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CL1x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 570 0 1 {name=l88 lab=x1}
C {lab_pin.sym} 1800 630 0 1 {name=l89 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CL1q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 570 0 1 {name=l90 lab=q1}
C {lab_pin.sym} 2100 630 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MPL21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l92 lab=vdd12}
C {lab_pin.sym} -20 900 0 0 {name=l93 lab=q1}
C {lab_pin.sym} 20 930 0 1 {name=l94 lab=L2_pu}
C {lab_pin.sym} 20 900 0 1 {name=l95 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MPL22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l96 lab=L2_pu}
C {lab_pin.sym} 280 900 0 0 {name=l97 lab=ck_n}
C {lab_pin.sym} 320 930 0 1 {name=l98 lab=x2}
C {lab_pin.sym} 320 900 0 1 {name=l99 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MNL22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l100 lab=x2}
C {lab_pin.sym} 580 900 0 0 {name=l101 lab=ck_p}
C {lab_pin.sym} 620 930 0 1 {name=l102 lab=L2_pd}
C {lab_pin.sym} 620 900 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MNL21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 870 0 1 {name=l104 lab=L2_pd}
C {lab_pin.sym} 880 900 0 0 {name=l105 lab=q1}
C {lab_pin.sym} 920 930 0 1 {name=l106 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l107 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 900 0 0 {name=MPL23 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l108 lab=vdd12}
C {lab_pin.sym} 1180 900 0 0 {name=l109 lab=q2}
C {lab_pin.sym} 1220 930 0 1 {name=l110 lab=L2_ku}
C {lab_pin.sym} 1220 900 0 1 {name=l111 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 900 0 0 {name=MPL24 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 870 0 1 {name=l112 lab=L2_ku}
C {lab_pin.sym} 1480 900 0 0 {name=l113 lab=ck_p}
C {lab_pin.sym} 1520 930 0 1 {name=l114 lab=x2}
C {lab_pin.sym} 1520 900 0 1 {name=l115 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 900 0 0 {name=MNL24 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 1 {name=l116 lab=x2}
C {lab_pin.sym} 1780 900 0 0 {name=l117 lab=ck_n}
C {lab_pin.sym} 1820 930 0 1 {name=l118 lab=L2_kd}
C {lab_pin.sym} 1820 900 0 1 {name=l119 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 900 0 0 {name=MNL23 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 870 0 1 {name=l120 lab=L2_kd}
C {lab_pin.sym} 2080 900 0 0 {name=l121 lab=q2}
C {lab_pin.sym} 2120 930 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 2120 900 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l124 lab=q2}
C {lab_pin.sym} -20 1200 0 0 {name=l125 lab=x2}
C {lab_pin.sym} 20 1230 0 1 {name=l126 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1170 0 1 {name=l128 lab=vdd12}
C {lab_pin.sym} 280 1200 0 0 {name=l129 lab=x2}
C {lab_pin.sym} 320 1230 0 1 {name=l130 lab=q2}
C {lab_pin.sym} 320 1200 0 1 {name=l131 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=CL2x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l132 lab=x2}
C {lab_pin.sym} 600 1230 0 1 {name=l133 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1200 0 0 {name=CL2q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l134 lab=q2}
C {lab_pin.sym} 900 1230 0 1 {name=l135 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPA8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l136 lab=vdd12}
C {lab_pin.sym} 1180 1200 0 0 {name=l137 lab=mod_in_n}
C {lab_pin.sym} 1220 1230 0 1 {name=l138 lab=d3_m}
C {lab_pin.sym} 1220 1200 0 1 {name=l139 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l140 lab=d3_m}
C {lab_pin.sym} 1480 1200 0 0 {name=l141 lab=x2}
C {lab_pin.sym} 1520 1230 0 1 {name=l142 lab=d3}
C {lab_pin.sym} 1520 1200 0 1 {name=l143 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MNA8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 1 {name=l144 lab=d3}
C {lab_pin.sym} 1780 1200 0 0 {name=l145 lab=mod_in_n}
C {lab_pin.sym} 1820 1230 0 1 {name=l146 lab=vss}
C {lab_pin.sym} 1820 1200 0 1 {name=l147 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MNB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 1 {name=l148 lab=d3}
C {lab_pin.sym} 2080 1200 0 0 {name=l149 lab=x2}
C {lab_pin.sym} 2120 1230 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l151 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=MPL31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l152 lab=vdd12}
C {lab_pin.sym} -20 1500 0 0 {name=l153 lab=d3}
C {lab_pin.sym} 20 1530 0 1 {name=l154 lab=L3_pu}
C {lab_pin.sym} 20 1500 0 1 {name=l155 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPL32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l156 lab=L3_pu}
C {lab_pin.sym} 280 1500 0 0 {name=l157 lab=ck_p}
C {lab_pin.sym} 320 1530 0 1 {name=l158 lab=x3}
C {lab_pin.sym} 320 1500 0 1 {name=l159 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MNL32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l160 lab=x3}
C {lab_pin.sym} 580 1500 0 0 {name=l161 lab=ck_n}
C {lab_pin.sym} 620 1530 0 1 {name=l162 lab=L3_pd}
C {lab_pin.sym} 620 1500 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MNL31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 1470 0 1 {name=l164 lab=L3_pd}
C {lab_pin.sym} 880 1500 0 0 {name=l165 lab=d3}
C {lab_pin.sym} 920 1530 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MPL33 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l168 lab=vdd12}
C {lab_pin.sym} 1180 1500 0 0 {name=l169 lab=q3}
C {lab_pin.sym} 1220 1530 0 1 {name=l170 lab=L3_ku}
C {lab_pin.sym} 1220 1500 0 1 {name=l171 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPL34 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1470 0 1 {name=l172 lab=L3_ku}
C {lab_pin.sym} 1480 1500 0 0 {name=l173 lab=ck_n}
C {lab_pin.sym} 1520 1530 0 1 {name=l174 lab=x3}
C {lab_pin.sym} 1520 1500 0 1 {name=l175 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MNL34 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1470 0 1 {name=l176 lab=x3}
C {lab_pin.sym} 1780 1500 0 0 {name=l177 lab=ck_p}
C {lab_pin.sym} 1820 1530 0 1 {name=l178 lab=L3_kd}
C {lab_pin.sym} 1820 1500 0 1 {name=l179 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNL33 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1470 0 1 {name=l180 lab=L3_kd}
C {lab_pin.sym} 2080 1500 0 0 {name=l181 lab=q3}
C {lab_pin.sym} 2120 1530 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 2120 1500 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l184 lab=q3}
C {lab_pin.sym} -20 1800 0 0 {name=l185 lab=x3}
C {lab_pin.sym} 20 1830 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1800 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 1770 0 1 {name=l188 lab=vdd12}
C {lab_pin.sym} 280 1800 0 0 {name=l189 lab=x3}
C {lab_pin.sym} 320 1830 0 1 {name=l190 lab=q3}
C {lab_pin.sym} 320 1800 0 1 {name=l191 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CL3x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 1 {name=l192 lab=x3}
C {lab_pin.sym} 600 1830 0 1 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CL3q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 1 {name=l194 lab=q3}
C {lab_pin.sym} 900 1830 0 1 {name=l195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1800 0 0 {name=MPA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1770 0 1 {name=l196 lab=vdd12}
C {lab_pin.sym} 1180 1800 0 0 {name=l197 lab=x3}
C {lab_pin.sym} 1220 1830 0 1 {name=l198 lab=d4_m}
C {lab_pin.sym} 1220 1800 0 1 {name=l199 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1800 0 0 {name=MPB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l200 lab=d4_m}
C {lab_pin.sym} 1480 1800 0 0 {name=l201 lab=p_n}
C {lab_pin.sym} 1520 1830 0 1 {name=l202 lab=d4}
C {lab_pin.sym} 1520 1800 0 1 {name=l203 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1800 0 0 {name=MNA10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1770 0 1 {name=l204 lab=d4}
C {lab_pin.sym} 1780 1800 0 0 {name=l205 lab=x3}
C {lab_pin.sym} 1820 1830 0 1 {name=l206 lab=vss}
C {lab_pin.sym} 1820 1800 0 1 {name=l207 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1800 0 0 {name=MNB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 1770 0 1 {name=l208 lab=d4}
C {lab_pin.sym} 2080 1800 0 0 {name=l209 lab=p_n}
C {lab_pin.sym} 2120 1830 0 1 {name=l210 lab=vss}
C {lab_pin.sym} 2120 1800 0 1 {name=l211 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2100 0 0 {name=MPL41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l212 lab=vdd12}
C {lab_pin.sym} -20 2100 0 0 {name=l213 lab=d4}
C {lab_pin.sym} 20 2130 0 1 {name=l214 lab=L4_pu}
C {lab_pin.sym} 20 2100 0 1 {name=l215 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2100 0 0 {name=MPL42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 1 {name=l216 lab=L4_pu}
C {lab_pin.sym} 280 2100 0 0 {name=l217 lab=ck_n}
C {lab_pin.sym} 320 2130 0 1 {name=l218 lab=x4}
C {lab_pin.sym} 320 2100 0 1 {name=l219 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2100 0 0 {name=MNL42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2070 0 1 {name=l220 lab=x4}
C {lab_pin.sym} 580 2100 0 0 {name=l221 lab=ck_p}
C {lab_pin.sym} 620 2130 0 1 {name=l222 lab=L4_pd}
C {lab_pin.sym} 620 2100 0 1 {name=l223 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 2100 0 0 {name=MNL41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 2070 0 1 {name=l224 lab=L4_pd}
C {lab_pin.sym} 880 2100 0 0 {name=l225 lab=d4}
C {lab_pin.sym} 920 2130 0 1 {name=l226 lab=vss}
C {lab_pin.sym} 920 2100 0 1 {name=l227 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=MPL43 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l228 lab=vdd12}
C {lab_pin.sym} 1180 2100 0 0 {name=l229 lab=sw}
C {lab_pin.sym} 1220 2130 0 1 {name=l230 lab=L4_ku}
C {lab_pin.sym} 1220 2100 0 1 {name=l231 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2100 0 0 {name=MPL44 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2070 0 1 {name=l232 lab=L4_ku}
C {lab_pin.sym} 1480 2100 0 0 {name=l233 lab=ck_p}
C {lab_pin.sym} 1520 2130 0 1 {name=l234 lab=x4}
C {lab_pin.sym} 1520 2100 0 1 {name=l235 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2100 0 0 {name=MNL44 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 2070 0 1 {name=l236 lab=x4}
C {lab_pin.sym} 1780 2100 0 0 {name=l237 lab=ck_n}
C {lab_pin.sym} 1820 2130 0 1 {name=l238 lab=L4_kd}
C {lab_pin.sym} 1820 2100 0 1 {name=l239 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MNL43 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 2070 0 1 {name=l240 lab=L4_kd}
C {lab_pin.sym} 2080 2100 0 0 {name=l241 lab=sw}
C {lab_pin.sym} 2120 2130 0 1 {name=l242 lab=vss}
C {lab_pin.sym} 2120 2100 0 1 {name=l243 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l244 lab=sw}
C {lab_pin.sym} -20 2400 0 0 {name=l245 lab=x4}
C {lab_pin.sym} 20 2430 0 1 {name=l246 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l247 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 2400 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2370 0 1 {name=l248 lab=vdd12}
C {lab_pin.sym} 280 2400 0 0 {name=l249 lab=x4}
C {lab_pin.sym} 320 2430 0 1 {name=l250 lab=sw}
C {lab_pin.sym} 320 2400 0 1 {name=l251 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 600 2400 0 0 {name=CL4x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2370 0 1 {name=l252 lab=x4}
C {lab_pin.sym} 600 2430 0 1 {name=l253 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2400 0 0 {name=CL4q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2370 0 1 {name=l254 lab=sw}
C {lab_pin.sym} 900 2430 0 1 {name=l255 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2400 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the output wire} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l256 lab=out}
C {lab_pin.sym} 1180 2400 0 0 {name=l257 lab=x2}
C {lab_pin.sym} 1220 2430 0 1 {name=l258 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l259 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 2370 0 1 {name=l260 lab=vdd12}
C {lab_pin.sym} 1480 2400 0 0 {name=l261 lab=x2}
C {lab_pin.sym} 1520 2430 0 1 {name=l262 lab=out}
C {lab_pin.sym} 1520 2400 0 1 {name=l263 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MN13 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 3/6 um: feedback edge near the reference's at the PFD, so both input buffers delay alike} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2370 0 1 {name=l264 lab=mod_out}
C {lab_pin.sym} 1780 2400 0 0 {name=l265 lab=mod_drive}
C {lab_pin.sym} 1820 2430 0 1 {name=l266 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 2400 0 0 {name=MP13 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 2370 0 1 {name=l268 lab=vdd12}
C {lab_pin.sym} 2080 2400 0 0 {name=l269 lab=mod_drive}
C {lab_pin.sym} 2120 2430 0 1 {name=l270 lab=mod_out}
C {lab_pin.sym} 2120 2400 0 1 {name=l271 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 0 2700 0 0 {name=Cck_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 1 {name=l272 lab=ck_p}
C {lab_pin.sym} 0 2730 0 1 {name=l273 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2700 0 0 {name=Cck_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 340 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2670 0 1 {name=l274 lab=ck_n}
C {lab_pin.sym} 300 2730 0 1 {name=l275 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=Cmod_out model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 640 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2670 0 1 {name=l276 lab=mod_out}
C {lab_pin.sym} 600 2730 0 1 {name=l277 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2700 0 0 {name=Cout model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 940 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2670 0 1 {name=l278 lab=out}
C {lab_pin.sym} 900 2730 0 1 {name=l279 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 2700 0 0 {name=MNH2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {hold: x2 low sets out high, beats the 0.3 um keeper} 1240 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2670 0 1 {name=l280 lab=x2}
C {lab_pin.sym} 1180 2700 0 0 {name=l281 lab=hold}
C {lab_pin.sym} 1220 2730 0 1 {name=l282 lab=vss}
C {lab_pin.sym} 1220 2700 0 1 {name=l283 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3000 0 0 {name=MN14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 0.5/1 um: light load on the latch node x3} 40 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2970 0 1 {name=l400 lab=mod_tap}
C {lab_pin.sym} -20 3000 0 0 {name=l401 lab=x3}
C {lab_pin.sym} 20 3030 0 1 {name=l402 lab=vss}
C {lab_pin.sym} 20 3000 0 1 {name=l403 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 3000 0 0 {name=MP14 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 2970 0 1 {name=l404 lab=vdd12}
C {lab_pin.sym} 280 3000 0 0 {name=l405 lab=x3}
C {lab_pin.sym} 320 3030 0 1 {name=l406 lab=mod_tap}
C {lab_pin.sym} 320 3000 0 1 {name=l407 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3000 0 0 {name=MN15 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 1.5/3 um: taper to the output stage} 640 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2970 0 1 {name=l408 lab=mod_drive}
C {lab_pin.sym} 580 3000 0 0 {name=l409 lab=mod_tap}
C {lab_pin.sym} 620 3030 0 1 {name=l410 lab=vss}
C {lab_pin.sym} 620 3000 0 1 {name=l411 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3000 0 0 {name=MP15 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 2970 0 1 {name=l412 lab=vdd12}
C {lab_pin.sym} 880 3000 0 0 {name=l413 lab=mod_tap}
C {lab_pin.sym} 920 3030 0 1 {name=l414 lab=mod_drive}
C {lab_pin.sym} 920 3000 0 1 {name=l415 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=Cmod_tap model=cparasitic C=1f spiceprefix=X}
T {estimated wire load} 1240 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2970 0 1 {name=l416 lab=mod_tap}
C {lab_pin.sym} 1200 3030 0 1 {name=l417 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3000 0 0 {name=Cmod_drive model=cparasitic C=1f spiceprefix=X}
T {estimated wire load} 1540 2940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 2970 0 1 {name=l418 lab=mod_drive}
C {lab_pin.sym} 1500 3030 0 1 {name=l419 lab=vss}
