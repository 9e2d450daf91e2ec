v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd12}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=p}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=in}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=mod_in}
C {opin.sym} -600 -300 0 0 {name=p6 lab=out}
C {opin.sym} -600 -280 0 0 {name=p7 lab=mod_out}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock driver for four latches} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=ck_n}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=p12 lab=vdd12}
C {lab_pin.sym} 180 0 0 0 {name=p13 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=p14 lab=ck_n}
C {lab_pin.sym} 220 0 0 1 {name=p15 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock driver for four latches} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p16 lab=ck_p}
C {lab_pin.sym} 380 0 0 0 {name=p17 lab=ck_n}
C {lab_pin.sym} 420 30 0 1 {name=p18 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p20 lab=vdd12}
C {lab_pin.sym} 580 0 0 0 {name=p21 lab=ck_n}
C {lab_pin.sym} 620 30 0 1 {name=p22 lab=ck_p}
C {lab_pin.sym} 620 0 0 1 {name=p23 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p24 lab=mod_in_n}
C {lab_pin.sym} 780 0 0 0 {name=p25 lab=mod_in}
C {lab_pin.sym} 820 30 0 1 {name=p26 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=p27 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 0 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p28 lab=vdd12}
C {lab_pin.sym} 980 0 0 0 {name=p29 lab=mod_in}
C {lab_pin.sym} 1020 30 0 1 {name=p30 lab=mod_in_n}
C {lab_pin.sym} 1020 0 0 1 {name=p31 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=p32 lab=p_n}
C {lab_pin.sym} 1180 0 0 0 {name=p33 lab=p}
C {lab_pin.sym} 1220 30 0 1 {name=p34 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=p35 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 0 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p36 lab=vdd12}
C {lab_pin.sym} 1380 0 0 0 {name=p37 lab=p}
C {lab_pin.sym} 1420 30 0 1 {name=p38 lab=p_n}
C {lab_pin.sym} 1420 0 0 1 {name=p39 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MPA5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p40 lab=vdd12}
C {lab_pin.sym} 1580 0 0 0 {name=p41 lab=q2}
C {lab_pin.sym} 1620 30 0 1 {name=p42 lab=d1_m}
C {lab_pin.sym} 1620 0 0 1 {name=p43 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPB5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=p44 lab=d1_m}
C {lab_pin.sym} 1780 0 0 0 {name=p45 lab=sw}
C {lab_pin.sym} 1820 30 0 1 {name=p46 lab=d1}
C {lab_pin.sym} 1820 0 0 1 {name=p47 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNA5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p48 lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=p49 lab=q2}
C {lab_pin.sym} 2020 30 0 1 {name=p50 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNB5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 1 {name=p52 lab=d1}
C {lab_pin.sym} 2180 0 0 0 {name=p53 lab=sw}
C {lab_pin.sym} 2220 30 0 1 {name=p54 lab=vss}
C {lab_pin.sym} 2220 0 0 1 {name=p55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MPL11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p56 lab=vdd12}
C {lab_pin.sym} -20 200 0 0 {name=p57 lab=d1}
C {lab_pin.sym} 20 230 0 1 {name=p58 lab=L1_pu}
C {lab_pin.sym} 20 200 0 1 {name=p59 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=MPL12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 170 0 1 {name=p60 lab=L1_pu}
C {lab_pin.sym} 180 200 0 0 {name=p61 lab=ck_p}
C {lab_pin.sym} 220 230 0 1 {name=p62 lab=x1}
C {lab_pin.sym} 220 200 0 1 {name=p63 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MNL12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=p64 lab=x1}
C {lab_pin.sym} 380 200 0 0 {name=p65 lab=ck_n}
C {lab_pin.sym} 420 230 0 1 {name=p66 lab=L1_pd}
C {lab_pin.sym} 420 200 0 1 {name=p67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MNL11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p68 lab=L1_pd}
C {lab_pin.sym} 580 200 0 0 {name=p69 lab=d1}
C {lab_pin.sym} 620 230 0 1 {name=p70 lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=p71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=MPL13 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=p72 lab=vdd12}
C {lab_pin.sym} 780 200 0 0 {name=p73 lab=q1}
C {lab_pin.sym} 820 230 0 1 {name=p74 lab=L1_ku}
C {lab_pin.sym} 820 200 0 1 {name=p75 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPL14 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p76 lab=L1_ku}
C {lab_pin.sym} 980 200 0 0 {name=p77 lab=ck_n}
C {lab_pin.sym} 1020 230 0 1 {name=p78 lab=x1}
C {lab_pin.sym} 1020 200 0 1 {name=p79 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=MNL14 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p80 lab=x1}
C {lab_pin.sym} 1180 200 0 0 {name=p81 lab=ck_p}
C {lab_pin.sym} 1220 230 0 1 {name=p82 lab=L1_kd}
C {lab_pin.sym} 1220 200 0 1 {name=p83 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNL13 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p84 lab=L1_kd}
C {lab_pin.sym} 1380 200 0 0 {name=p85 lab=q1}
C {lab_pin.sym} 1420 230 0 1 {name=p86 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=p87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 200 0 0 {name=MN6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p88 lab=q1}
C {lab_pin.sym} 1580 200 0 0 {name=p89 lab=x1}
C {lab_pin.sym} 1620 230 0 1 {name=p90 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=p91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=MP6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p92 lab=vdd12}
C {lab_pin.sym} 1780 200 0 0 {name=p93 lab=x1}
C {lab_pin.sym} 1820 230 0 1 {name=p94 lab=q1}
C {lab_pin.sym} 1820 200 0 1 {name=p95 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=CL1x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 2040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 170 0 0 {name=p96 lab=x1}
C {lab_pin.sym} 2000 230 0 0 {name=p97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=CL1q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 170 0 0 {name=p98 lab=q1}
C {lab_pin.sym} 2200 230 0 0 {name=p99 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MPL21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=p100 lab=vdd12}
C {lab_pin.sym} -20 400 0 0 {name=p101 lab=q1}
C {lab_pin.sym} 20 430 0 1 {name=p102 lab=L2_pu}
C {lab_pin.sym} 20 400 0 1 {name=p103 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPL22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 1 {name=p104 lab=L2_pu}
C {lab_pin.sym} 180 400 0 0 {name=p105 lab=ck_n}
C {lab_pin.sym} 220 430 0 1 {name=p106 lab=x2}
C {lab_pin.sym} 220 400 0 1 {name=p107 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNL22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 370 0 1 {name=p108 lab=x2}
C {lab_pin.sym} 380 400 0 0 {name=p109 lab=ck_p}
C {lab_pin.sym} 420 430 0 1 {name=p110 lab=L2_pd}
C {lab_pin.sym} 420 400 0 1 {name=p111 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=MNL21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p112 lab=L2_pd}
C {lab_pin.sym} 580 400 0 0 {name=p113 lab=q1}
C {lab_pin.sym} 620 430 0 1 {name=p114 lab=vss}
C {lab_pin.sym} 620 400 0 1 {name=p115 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 400 0 0 {name=MPL23 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=p116 lab=vdd12}
C {lab_pin.sym} 780 400 0 0 {name=p117 lab=q2}
C {lab_pin.sym} 820 430 0 1 {name=p118 lab=L2_ku}
C {lab_pin.sym} 820 400 0 1 {name=p119 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPL24 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=p120 lab=L2_ku}
C {lab_pin.sym} 980 400 0 0 {name=p121 lab=ck_p}
C {lab_pin.sym} 1020 430 0 1 {name=p122 lab=x2}
C {lab_pin.sym} 1020 400 0 1 {name=p123 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MNL24 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 370 0 1 {name=p124 lab=x2}
C {lab_pin.sym} 1180 400 0 0 {name=p125 lab=ck_n}
C {lab_pin.sym} 1220 430 0 1 {name=p126 lab=L2_kd}
C {lab_pin.sym} 1220 400 0 1 {name=p127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 400 0 0 {name=MNL23 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=p128 lab=L2_kd}
C {lab_pin.sym} 1380 400 0 0 {name=p129 lab=q2}
C {lab_pin.sym} 1420 430 0 1 {name=p130 lab=vss}
C {lab_pin.sym} 1420 400 0 1 {name=p131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=MN7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 370 0 1 {name=p132 lab=q2}
C {lab_pin.sym} 1580 400 0 0 {name=p133 lab=x2}
C {lab_pin.sym} 1620 430 0 1 {name=p134 lab=vss}
C {lab_pin.sym} 1620 400 0 1 {name=p135 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 400 0 0 {name=MP7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 370 0 1 {name=p136 lab=vdd12}
C {lab_pin.sym} 1780 400 0 0 {name=p137 lab=x2}
C {lab_pin.sym} 1820 430 0 1 {name=p138 lab=q2}
C {lab_pin.sym} 1820 400 0 1 {name=p139 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=CL2x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 370 0 0 {name=p140 lab=x2}
C {lab_pin.sym} 2000 430 0 0 {name=p141 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 400 0 0 {name=CL2q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 370 0 0 {name=p142 lab=q2}
C {lab_pin.sym} 2200 430 0 0 {name=p143 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPA8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=p144 lab=vdd12}
C {lab_pin.sym} -20 600 0 0 {name=p145 lab=mod_in_n}
C {lab_pin.sym} 20 630 0 1 {name=p146 lab=d3_m}
C {lab_pin.sym} 20 600 0 1 {name=p147 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 600 0 0 {name=MPB8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 570 0 1 {name=p148 lab=d3_m}
C {lab_pin.sym} 180 600 0 0 {name=p149 lab=x2}
C {lab_pin.sym} 220 630 0 1 {name=p150 lab=d3}
C {lab_pin.sym} 220 600 0 1 {name=p151 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 600 0 0 {name=MNA8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 570 0 1 {name=p152 lab=d3}
C {lab_pin.sym} 380 600 0 0 {name=p153 lab=mod_in_n}
C {lab_pin.sym} 420 630 0 1 {name=p154 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=p155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MNB8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 570 0 1 {name=p156 lab=d3}
C {lab_pin.sym} 580 600 0 0 {name=p157 lab=x2}
C {lab_pin.sym} 620 630 0 1 {name=p158 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=p159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=MPL31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 1 {name=p160 lab=vdd12}
C {lab_pin.sym} 780 600 0 0 {name=p161 lab=d3}
C {lab_pin.sym} 820 630 0 1 {name=p162 lab=L3_pu}
C {lab_pin.sym} 820 600 0 1 {name=p163 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 600 0 0 {name=MPL32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 1040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=p164 lab=L3_pu}
C {lab_pin.sym} 980 600 0 0 {name=p165 lab=ck_p}
C {lab_pin.sym} 1020 630 0 1 {name=p166 lab=x3}
C {lab_pin.sym} 1020 600 0 1 {name=p167 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 600 0 0 {name=MNL32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=p168 lab=x3}
C {lab_pin.sym} 1180 600 0 0 {name=p169 lab=ck_n}
C {lab_pin.sym} 1220 630 0 1 {name=p170 lab=L3_pd}
C {lab_pin.sym} 1220 600 0 1 {name=p171 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 600 0 0 {name=MNL31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=p172 lab=L3_pd}
C {lab_pin.sym} 1380 600 0 0 {name=p173 lab=d3}
C {lab_pin.sym} 1420 630 0 1 {name=p174 lab=vss}
C {lab_pin.sym} 1420 600 0 1 {name=p175 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=MPL33 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 1 {name=p176 lab=vdd12}
C {lab_pin.sym} 1580 600 0 0 {name=p177 lab=q3}
C {lab_pin.sym} 1620 630 0 1 {name=p178 lab=L3_ku}
C {lab_pin.sym} 1620 600 0 1 {name=p179 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MPL34 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 570 0 1 {name=p180 lab=L3_ku}
C {lab_pin.sym} 1780 600 0 0 {name=p181 lab=ck_n}
C {lab_pin.sym} 1820 630 0 1 {name=p182 lab=x3}
C {lab_pin.sym} 1820 600 0 1 {name=p183 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=MNL34 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=p184 lab=x3}
C {lab_pin.sym} 1980 600 0 0 {name=p185 lab=ck_p}
C {lab_pin.sym} 2020 630 0 1 {name=p186 lab=L3_kd}
C {lab_pin.sym} 2020 600 0 1 {name=p187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 600 0 0 {name=MNL33 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 570 0 1 {name=p188 lab=L3_kd}
C {lab_pin.sym} 2180 600 0 0 {name=p189 lab=q3}
C {lab_pin.sym} 2220 630 0 1 {name=p190 lab=vss}
C {lab_pin.sym} 2220 600 0 1 {name=p191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MN9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=p192 lab=q3}
C {lab_pin.sym} -20 800 0 0 {name=p193 lab=x3}
C {lab_pin.sym} 20 830 0 1 {name=p194 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=p195 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 770 0 1 {name=p196 lab=vdd12}
C {lab_pin.sym} 180 800 0 0 {name=p197 lab=x3}
C {lab_pin.sym} 220 830 0 1 {name=p198 lab=q3}
C {lab_pin.sym} 220 800 0 1 {name=p199 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CL3x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 440 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 0 {name=p200 lab=x3}
C {lab_pin.sym} 400 830 0 0 {name=p201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CL3q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=p202 lab=q3}
C {lab_pin.sym} 600 830 0 0 {name=p203 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=MPA10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair, 2 um} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=p204 lab=vdd12}
C {lab_pin.sym} 780 800 0 0 {name=p205 lab=x3}
C {lab_pin.sym} 820 830 0 1 {name=p206 lab=d4_m}
C {lab_pin.sym} 820 800 0 1 {name=p207 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 800 0 0 {name=MPB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=p208 lab=d4_m}
C {lab_pin.sym} 980 800 0 0 {name=p209 lab=p_n}
C {lab_pin.sym} 1020 830 0 1 {name=p210 lab=d4}
C {lab_pin.sym} 1020 800 0 1 {name=p211 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=MNA10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 1 {name=p212 lab=d4}
C {lab_pin.sym} 1180 800 0 0 {name=p213 lab=x3}
C {lab_pin.sym} 1220 830 0 1 {name=p214 lab=vss}
C {lab_pin.sym} 1220 800 0 1 {name=p215 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 800 0 0 {name=MNB10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 770 0 1 {name=p216 lab=d4}
C {lab_pin.sym} 1380 800 0 0 {name=p217 lab=p_n}
C {lab_pin.sym} 1420 830 0 1 {name=p218 lab=vss}
C {lab_pin.sym} 1420 800 0 1 {name=p219 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 800 0 0 {name=MPL41 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {clocked input inverter} 1640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 770 0 1 {name=p220 lab=vdd12}
C {lab_pin.sym} 1580 800 0 0 {name=p221 lab=d4}
C {lab_pin.sym} 1620 830 0 1 {name=p222 lab=L4_pu}
C {lab_pin.sym} 1620 800 0 1 {name=p223 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 800 0 0 {name=MPL42 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {stacked pMOS at twice nMOS width} 1840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 770 0 1 {name=p224 lab=L4_pu}
C {lab_pin.sym} 1780 800 0 0 {name=p225 lab=ck_n}
C {lab_pin.sym} 1820 830 0 1 {name=p226 lab=x4}
C {lab_pin.sym} 1820 800 0 1 {name=p227 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNL42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {0.5 um: 550 MHz at the slow corner} 2040 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 770 0 1 {name=p228 lab=x4}
C {lab_pin.sym} 1980 800 0 0 {name=p229 lab=ck_p}
C {lab_pin.sym} 2020 830 0 1 {name=p230 lab=L4_pd}
C {lab_pin.sym} 2020 800 0 1 {name=p231 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 800 0 0 {name=MNL41 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 770 0 1 {name=p232 lab=L4_pd}
C {lab_pin.sym} 2180 800 0 0 {name=p233 lab=d4}
C {lab_pin.sym} 2220 830 0 1 {name=p234 lab=vss}
C {lab_pin.sym} 2220 800 0 1 {name=p235 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=MPL43 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak clocked keeper} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=p236 lab=vdd12}
C {lab_pin.sym} -20 1000 0 0 {name=p237 lab=sw}
C {lab_pin.sym} 20 1030 0 1 {name=p238 lab=L4_ku}
C {lab_pin.sym} 20 1000 0 1 {name=p239 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1000 0 0 {name=MPL44 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 970 0 1 {name=p240 lab=L4_ku}
C {lab_pin.sym} 180 1000 0 0 {name=p241 lab=ck_p}
C {lab_pin.sym} 220 1030 0 1 {name=p242 lab=x4}
C {lab_pin.sym} 220 1000 0 1 {name=p243 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNL44 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 970 0 1 {name=p244 lab=x4}
C {lab_pin.sym} 380 1000 0 0 {name=p245 lab=ck_n}
C {lab_pin.sym} 420 1030 0 1 {name=p246 lab=L4_kd}
C {lab_pin.sym} 420 1000 0 1 {name=p247 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MNL43 l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=p248 lab=L4_kd}
C {lab_pin.sym} 580 1000 0 0 {name=p249 lab=sw}
C {lab_pin.sym} 620 1030 0 1 {name=p250 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=p251 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MN11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=p252 lab=sw}
C {lab_pin.sym} 780 1000 0 0 {name=p253 lab=x4}
C {lab_pin.sym} 820 1030 0 1 {name=p254 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=p255 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1000 0 0 {name=MP11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=p256 lab=vdd12}
C {lab_pin.sym} 980 1000 0 0 {name=p257 lab=x4}
C {lab_pin.sym} 1020 1030 0 1 {name=p258 lab=sw}
C {lab_pin.sym} 1020 1000 0 1 {name=p259 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=CL4x model=cparasitic C=2f spiceprefix=X}
T {estimated wire load} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 970 0 0 {name=p260 lab=x4}
C {lab_pin.sym} 1200 1030 0 0 {name=p261 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 1000 0 0 {name=CL4q model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 970 0 0 {name=p262 lab=sw}
C {lab_pin.sym} 1400 1030 0 0 {name=p263 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MN12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the output wire} 1640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 970 0 1 {name=p264 lab=out}
C {lab_pin.sym} 1580 1000 0 0 {name=p265 lab=x2}
C {lab_pin.sym} 1620 1030 0 1 {name=p266 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=p267 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1000 0 0 {name=MP12 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 970 0 1 {name=p268 lab=vdd12}
C {lab_pin.sym} 1780 1000 0 0 {name=p269 lab=x2}
C {lab_pin.sym} 1820 1030 0 1 {name=p270 lab=out}
C {lab_pin.sym} 1820 1000 0 1 {name=p271 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1000 0 0 {name=MN13 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives the PFD and cmos2cml} 2040 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 970 0 1 {name=p272 lab=mod_out}
C {lab_pin.sym} 1980 1000 0 0 {name=p273 lab=x3}
C {lab_pin.sym} 2020 1030 0 1 {name=p274 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=p275 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 1000 0 0 {name=MP13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 970 0 1 {name=p276 lab=vdd12}
C {lab_pin.sym} 2180 1000 0 0 {name=p277 lab=x3}
C {lab_pin.sym} 2220 1030 0 1 {name=p278 lab=mod_out}
C {lab_pin.sym} 2220 1000 0 1 {name=p279 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 0 1200 0 0 {name=Cck_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1170 0 0 {name=p280 lab=ck_p}
C {lab_pin.sym} 0 1230 0 0 {name=p281 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1200 0 0 {name=Cck_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 1170 0 0 {name=p282 lab=ck_n}
C {lab_pin.sym} 200 1230 0 0 {name=p283 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1200 0 0 {name=Cmod_out model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 440 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 1170 0 0 {name=p284 lab=mod_out}
C {lab_pin.sym} 400 1230 0 0 {name=p285 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1200 0 0 {name=Cout model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 0 {name=p286 lab=out}
C {lab_pin.sym} 600 1230 0 0 {name=p287 lab=vss}
