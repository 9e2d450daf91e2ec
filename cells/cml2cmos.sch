v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd18}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vdd12}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vbcml}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=in_p}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=in_n}
C {opin.sym} -600 -280 0 0 {name=p7 lab=out}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=b_n}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=in_p}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=e}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 220 -30 0 1 {name=p12 lab=b_p}
C {lab_pin.sym} 180 0 0 0 {name=p13 lab=in_n}
C {lab_pin.sym} 220 30 0 1 {name=p14 lab=e}
C {lab_pin.sym} 220 0 0 1 {name=p15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p16 lab=e}
C {lab_pin.sym} 380 0 0 0 {name=p17 lab=vbcml}
C {lab_pin.sym} 420 30 0 1 {name=p18 lab=re}
C {lab_pin.sym} 420 0 0 1 {name=p19 lab=vss}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 0 {name=p20 lab=re}
C {lab_pin.sym} 600 30 0 0 {name=p21 lab=vss}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=RP w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.4 V swing at 200 uA} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 -30 0 0 {name=p22 lab=vdd18}
C {lab_pin.sym} 800 30 0 0 {name=p23 lab=b_p}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RN w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.4 V swing at 200 uA} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=p24 lab=vdd18}
C {lab_pin.sym} 1000 30 0 0 {name=p25 lab=b_n}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: small loss into the gate} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=p26 lab=b_p}
C {lab_pin.sym} 1200 30 0 0 {name=p27 lab=a_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MN1p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at the trip point} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -30 0 1 {name=p28 lab=y_p}
C {lab_pin.sym} 1380 0 0 0 {name=p29 lab=a_p}
C {lab_pin.sym} 1420 30 0 1 {name=p30 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=p31 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP1p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point near 0.6 V} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p32 lab=vdd12}
C {lab_pin.sym} 1580 0 0 0 {name=p33 lab=a_p}
C {lab_pin.sym} 1620 30 0 1 {name=p34 lab=y_p}
C {lab_pin.sym} 1620 0 0 1 {name=p35 lab=vdd12}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RFp w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {26 kOhm: bias, 4 ns with CC} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=p36 lab=a_p}
C {lab_pin.sym} 1800 30 0 0 {name=p37 lab=y_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MN2p l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second gain stage} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -30 0 1 {name=p38 lab=z_p}
C {lab_pin.sym} 1980 0 0 0 {name=p39 lab=y_p}
C {lab_pin.sym} 2020 30 0 1 {name=p40 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p41 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 0 0 {name=MP2p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second gain stage} 2240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=p42 lab=vdd12}
C {lab_pin.sym} 2180 0 0 0 {name=p43 lab=y_p}
C {lab_pin.sym} 2220 30 0 1 {name=p44 lab=z_p}
C {lab_pin.sym} 2220 0 0 1 {name=p45 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=Ca_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=p46 lab=a_p}
C {lab_pin.sym} 0 230 0 0 {name=p47 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 200 0 0 {name=Cy_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=p48 lab=y_p}
C {lab_pin.sym} 200 230 0 0 {name=p49 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 200 0 0 {name=Cz_p model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 170 0 0 {name=p50 lab=z_p}
C {lab_pin.sym} 400 230 0 0 {name=p51 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 200 0 0 {name=CCn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: small loss into the gate} 640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 170 0 0 {name=p52 lab=b_n}
C {lab_pin.sym} 600 230 0 0 {name=p53 lab=a_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN1n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {gain at the trip point} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=p54 lab=y_n}
C {lab_pin.sym} 780 200 0 0 {name=p55 lab=a_n}
C {lab_pin.sym} 820 230 0 1 {name=p56 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=p57 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MP1n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {trip point near 0.6 V} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=p58 lab=vdd12}
C {lab_pin.sym} 980 200 0 0 {name=p59 lab=a_n}
C {lab_pin.sym} 1020 230 0 1 {name=p60 lab=y_n}
C {lab_pin.sym} 1020 200 0 1 {name=p61 lab=vdd12}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=RFn w=0.5e-6 l=50e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {26 kOhm: bias, 4 ns with CC} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 170 0 0 {name=p62 lab=a_n}
C {lab_pin.sym} 1200 230 0 0 {name=p63 lab=y_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MN2n l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {second gain stage} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=p64 lab=z_n}
C {lab_pin.sym} 1380 200 0 0 {name=p65 lab=y_n}
C {lab_pin.sym} 1420 230 0 1 {name=p66 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=p67 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MP2n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second gain stage} 1640 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 170 0 1 {name=p68 lab=vdd12}
C {lab_pin.sym} 1580 200 0 0 {name=p69 lab=y_n}
C {lab_pin.sym} 1620 230 0 1 {name=p70 lab=z_n}
C {lab_pin.sym} 1620 200 0 1 {name=p71 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=Ca_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 170 0 0 {name=p72 lab=a_n}
C {lab_pin.sym} 1800 230 0 0 {name=p73 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 200 0 0 {name=Cy_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 170 0 0 {name=p74 lab=y_n}
C {lab_pin.sym} 2000 230 0 0 {name=p75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2200 200 0 0 {name=Cz_n model=cparasitic C=3f spiceprefix=X}
T {estimated wire load} 2240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 170 0 0 {name=p76 lab=z_n}
C {lab_pin.sym} 2200 230 0 0 {name=p77 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MNKP l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {weak keeper, loses to stage two} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 1 {name=p78 lab=z_p}
C {lab_pin.sym} -20 400 0 0 {name=p79 lab=z_n}
C {lab_pin.sym} 20 430 0 1 {name=p80 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=p81 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 400 0 0 {name=MPKP l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak keeper} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 370 0 1 {name=p82 lab=vdd12}
C {lab_pin.sym} 180 400 0 0 {name=p83 lab=z_n}
C {lab_pin.sym} 220 430 0 1 {name=p84 lab=z_p}
C {lab_pin.sym} 220 400 0 1 {name=p85 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 400 0 0 {name=MNKN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 1 {name=p86 lab=z_n}
C {lab_pin.sym} 380 400 0 0 {name=p87 lab=z_p}
C {lab_pin.sym} 420 430 0 1 {name=p88 lab=vss}
C {lab_pin.sym} 420 400 0 1 {name=p89 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=MPKN l=0.26u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 370 0 1 {name=p90 lab=vdd12}
C {lab_pin.sym} 580 400 0 0 {name=p91 lab=z_p}
C {lab_pin.sym} 620 430 0 1 {name=p92 lab=z_n}
C {lab_pin.sym} 620 400 0 1 {name=p93 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 400 0 0 {name=MNO l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives a 2/3 cell or counter clock} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 370 0 1 {name=p94 lab=out}
C {lab_pin.sym} 780 400 0 0 {name=p95 lab=z_n}
C {lab_pin.sym} 820 430 0 1 {name=p96 lab=vss}
C {lab_pin.sym} 820 400 0 1 {name=p97 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=MPO l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {balanced rise and fall} 1040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=p98 lab=vdd12}
C {lab_pin.sym} 980 400 0 0 {name=p99 lab=z_n}
C {lab_pin.sym} 1020 430 0 1 {name=p100 lab=out}
C {lab_pin.sym} 1020 400 0 1 {name=p101 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=MND l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {same load on both sides} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=p102 lab=dummy}
C {lab_pin.sym} 1180 400 0 0 {name=p103 lab=z_p}
C {lab_pin.sym} 1220 430 0 1 {name=p104 lab=vss}
C {lab_pin.sym} 1220 400 0 1 {name=p105 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 400 0 0 {name=MPD l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {same load on both sides} 1440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 1 {name=p106 lab=vdd12}
C {lab_pin.sym} 1380 400 0 0 {name=p107 lab=z_p}
C {lab_pin.sym} 1420 430 0 1 {name=p108 lab=dummy}
C {lab_pin.sym} 1420 400 0 1 {name=p109 lab=vdd12}
C {sg13g2_pr/cap_cpara.sym} 1600 400 0 0 {name=Cb_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 1640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 370 0 0 {name=p110 lab=b_p}
C {lab_pin.sym} 1600 430 0 0 {name=p111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=Cb_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 370 0 0 {name=p112 lab=b_n}
C {lab_pin.sym} 1800 430 0 0 {name=p113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=Cout model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 370 0 0 {name=p114 lab=out}
C {lab_pin.sym} 2000 430 0 0 {name=p115 lab=vss}
