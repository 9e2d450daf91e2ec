v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=in_p}
C {ipin.sym} -400 -300 0 0 {name=p6 lab=in_n}
C {opin.sym} -400 -280 0 0 {name=p7 lab=out_p}
C {opin.sym} -400 -260 0 0 {name=p8 lab=out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=Rsp w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.7 kOhm: 0.37 V shift at 100 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 1 {name=p9 lab=in_p}
C {lab_pin.sym} 0 30 0 1 {name=p10 lab=ck_p}
C {sg13g2_pr/cap_cmim.sym} 240 0 0 0 {name=Csp model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {bypass, 150 fF against 25 fF at the pair} 280 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -30 0 1 {name=p11 lab=in_p}
C {lab_pin.sym} 240 30 0 1 {name=p12 lab=ck_p}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qspk model=npn13G2 spiceprefix=X Nx=1}
T {unit sink for the shift} 520 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=p13 lab=ck_p}
C {lab_pin.sym} 460 0 0 0 {name=p14 lab=vbcml}
C {lab_pin.sym} 500 30 0 1 {name=p15 lab=espk}
C {lab_pin.sym} 500 0 0 1 {name=p16 lab=vss}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rspk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 760 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=p17 lab=espk}
C {lab_pin.sym} 720 30 0 1 {name=p18 lab=foot}
C {sg13g2_pr/rppd.sym} 960 0 0 0 {name=Rsn w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rsp} 1000 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 -30 0 1 {name=p19 lab=in_n}
C {lab_pin.sym} 960 30 0 1 {name=p20 lab=ck_n}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=Csn model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {matches Csp} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=p21 lab=in_n}
C {lab_pin.sym} 1200 30 0 1 {name=p22 lab=ck_n}
C {sg13g2_pr/npn13G2.sym} 1440 0 0 0 {name=Qsnk model=npn13G2 spiceprefix=X Nx=1}
T {matches Qspk} 1480 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 1 {name=p23 lab=ck_n}
C {lab_pin.sym} 1420 0 0 0 {name=p24 lab=vbcml}
C {lab_pin.sym} 1460 30 0 1 {name=p25 lab=esnk}
C {lab_pin.sym} 1460 0 0 1 {name=p26 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=Rsnk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 1720 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 1 {name=p27 lab=esnk}
C {lab_pin.sym} 1680 30 0 1 {name=p28 lab=foot}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qm model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p29 lab=me}
C {lab_pin.sym} -20 200 0 0 {name=p30 lab=vbcml}
C {lab_pin.sym} 20 230 0 1 {name=p31 lab=em}
C {lab_pin.sym} 20 200 0 1 {name=p32 lab=vss}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=Rm w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 280 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 170 0 1 {name=p33 lab=em}
C {lab_pin.sym} 240 230 0 1 {name=p34 lab=foot}
C {sg13g2_pr/npn13G2.sym} 480 200 0 0 {name=Qmc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 170 0 1 {name=p35 lab=mt}
C {lab_pin.sym} 460 200 0 0 {name=p36 lab=ck_p}
C {lab_pin.sym} 500 230 0 1 {name=p37 lab=me}
C {lab_pin.sym} 500 200 0 1 {name=p38 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 200 0 0 {name=Qmc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmc1} 760 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 170 0 1 {name=p39 lab=mh}
C {lab_pin.sym} 700 200 0 0 {name=p40 lab=ck_n}
C {lab_pin.sym} 740 230 0 1 {name=p41 lab=me}
C {lab_pin.sym} 740 200 0 1 {name=p42 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 200 0 0 {name=Qmd1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 1000 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 170 0 1 {name=p43 lab=qm_n}
C {lab_pin.sym} 940 200 0 0 {name=p44 lab=h_n}
C {lab_pin.sym} 980 230 0 1 {name=p45 lab=mt}
C {lab_pin.sym} 980 200 0 1 {name=p46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmd1} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=p47 lab=qm_p}
C {lab_pin.sym} 1180 200 0 0 {name=p48 lab=h_p}
C {lab_pin.sym} 1220 230 0 1 {name=p49 lab=mt}
C {lab_pin.sym} 1220 200 0 1 {name=p50 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 200 0 0 {name=Qmh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 1480 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 170 0 1 {name=p51 lab=qm_n}
C {lab_pin.sym} 1420 200 0 0 {name=p52 lab=qm_p}
C {lab_pin.sym} 1460 230 0 1 {name=p53 lab=mh}
C {lab_pin.sym} 1460 200 0 1 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 200 0 0 {name=Qmh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmh1} 1720 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 170 0 1 {name=p55 lab=qm_p}
C {lab_pin.sym} 1660 200 0 0 {name=p56 lab=qm_n}
C {lab_pin.sym} 1700 230 0 1 {name=p57 lab=mh}
C {lab_pin.sym} 1700 200 0 1 {name=p58 lab=vss}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=Rmp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 1 {name=p59 lab=vdd18}
C {lab_pin.sym} 0 430 0 1 {name=p60 lab=qm_p}
C {sg13g2_pr/rppd.sym} 240 400 0 0 {name=Rmn w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rmp} 280 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 370 0 1 {name=p61 lab=vdd18}
C {lab_pin.sym} 240 430 0 1 {name=p62 lab=qm_n}
C {sg13g2_pr/cap_cpara.sym} 480 400 0 0 {name=Cmwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 520 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 370 0 1 {name=p63 lab=qm_p}
C {lab_pin.sym} 480 430 0 1 {name=p64 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 400 0 0 {name=Cmwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 760 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 370 0 1 {name=p65 lab=qm_n}
C {lab_pin.sym} 720 430 0 1 {name=p66 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 400 0 0 {name=Cmwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1000 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 370 0 1 {name=p67 lab=me}
C {lab_pin.sym} 960 430 0 1 {name=p68 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=Ql model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 370 0 1 {name=p69 lab=le}
C {lab_pin.sym} 1180 400 0 0 {name=p70 lab=vbcml}
C {lab_pin.sym} 1220 430 0 1 {name=p71 lab=el}
C {lab_pin.sym} 1220 400 0 1 {name=p72 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 400 0 0 {name=Rl w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 1480 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 370 0 1 {name=p73 lab=el}
C {lab_pin.sym} 1440 430 0 1 {name=p74 lab=foot}
C {sg13g2_pr/npn13G2.sym} 1680 400 0 0 {name=Qlc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 1720 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 370 0 1 {name=p75 lab=lt}
C {lab_pin.sym} 1660 400 0 0 {name=p76 lab=ck_n}
C {lab_pin.sym} 1700 430 0 1 {name=p77 lab=le}
C {lab_pin.sym} 1700 400 0 1 {name=p78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 600 0 0 {name=Qlc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlc1} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=p79 lab=lh}
C {lab_pin.sym} -20 600 0 0 {name=p80 lab=ck_p}
C {lab_pin.sym} 20 630 0 1 {name=p81 lab=le}
C {lab_pin.sym} 20 600 0 1 {name=p82 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 600 0 0 {name=Qld1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 280 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 570 0 1 {name=p83 lab=h_n}
C {lab_pin.sym} 220 600 0 0 {name=p84 lab=qm_p}
C {lab_pin.sym} 260 630 0 1 {name=p85 lab=lt}
C {lab_pin.sym} 260 600 0 1 {name=p86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Qld2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qld1} 520 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 570 0 1 {name=p87 lab=h_p}
C {lab_pin.sym} 460 600 0 0 {name=p88 lab=qm_n}
C {lab_pin.sym} 500 630 0 1 {name=p89 lab=lt}
C {lab_pin.sym} 500 600 0 1 {name=p90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Qlh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 760 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 570 0 1 {name=p91 lab=h_n}
C {lab_pin.sym} 700 600 0 0 {name=p92 lab=h_p}
C {lab_pin.sym} 740 630 0 1 {name=p93 lab=lh}
C {lab_pin.sym} 740 600 0 1 {name=p94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=Qlh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlh1} 1000 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 570 0 1 {name=p95 lab=h_p}
C {lab_pin.sym} 940 600 0 0 {name=p96 lab=h_n}
C {lab_pin.sym} 980 630 0 1 {name=p97 lab=lh}
C {lab_pin.sym} 980 600 0 1 {name=p98 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rlp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=p99 lab=vdd18}
C {lab_pin.sym} 1200 630 0 1 {name=p100 lab=h_p}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=Rln w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rlp} 1480 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 570 0 1 {name=p101 lab=vdd18}
C {lab_pin.sym} 1440 630 0 1 {name=p102 lab=h_n}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=Clwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1720 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 570 0 1 {name=p103 lab=h_p}
C {lab_pin.sym} 1680 630 0 1 {name=p104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Clwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=p105 lab=h_n}
C {lab_pin.sym} 0 830 0 1 {name=p106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=Clwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 280 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 770 0 1 {name=p107 lab=le}
C {lab_pin.sym} 240 830 0 1 {name=p108 lab=vss}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=Rup w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.7 kOhm: 0.37 V shift at 100 uA} 520 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 770 0 1 {name=p109 lab=h_p}
C {lab_pin.sym} 480 830 0 1 {name=p110 lab=k_p}
C {sg13g2_pr/cap_cmim.sym} 720 800 0 0 {name=Cup model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {bypass, 150 fF against 25 fF at the pair} 760 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 770 0 1 {name=p111 lab=h_p}
C {lab_pin.sym} 720 830 0 1 {name=p112 lab=k_p}
C {sg13g2_pr/npn13G2.sym} 960 800 0 0 {name=Qupk model=npn13G2 spiceprefix=X Nx=1}
T {unit sink for the shift} 1000 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 770 0 1 {name=p113 lab=k_p}
C {lab_pin.sym} 940 800 0 0 {name=p114 lab=vbcml}
C {lab_pin.sym} 980 830 0 1 {name=p115 lab=eupk}
C {lab_pin.sym} 980 800 0 1 {name=p116 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 800 0 0 {name=Rupk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 770 0 1 {name=p117 lab=eupk}
C {lab_pin.sym} 1200 830 0 1 {name=p118 lab=foot}
C {sg13g2_pr/rppd.sym} 1440 800 0 0 {name=Run w=1e-6 l=14.1e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rup} 1480 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 770 0 1 {name=p119 lab=h_n}
C {lab_pin.sym} 1440 830 0 1 {name=p120 lab=k_n}
C {sg13g2_pr/cap_cmim.sym} 1680 800 0 0 {name=Cun model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {matches Cup} 1720 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 770 0 1 {name=p121 lab=h_n}
C {lab_pin.sym} 1680 830 0 1 {name=p122 lab=k_n}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=Qunk model=npn13G2 spiceprefix=X Nx=1}
T {matches Qupk} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 970 0 1 {name=p123 lab=k_n}
C {lab_pin.sym} -20 1000 0 0 {name=p124 lab=vbcml}
C {lab_pin.sym} 20 1030 0 1 {name=p125 lab=eunk}
C {lab_pin.sym} 20 1000 0 1 {name=p126 lab=vss}
C {sg13g2_pr/rppd.sym} 240 1000 0 0 {name=Runk w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 x unit tail, 100 uA} 280 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 970 0 1 {name=p127 lab=eunk}
C {lab_pin.sym} 240 1030 0 1 {name=p128 lab=foot}
C {sg13g2_pr/npn13G2.sym} 480 1000 0 0 {name=Qa model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: latch tail} 520 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 970 0 1 {name=p129 lab=ae}
C {lab_pin.sym} 460 1000 0 0 {name=p130 lab=vbcml}
C {lab_pin.sym} 500 1030 0 1 {name=p131 lab=ea}
C {lab_pin.sym} 500 1000 0 1 {name=p132 lab=vss}
C {sg13g2_pr/rppd.sym} 720 1000 0 0 {name=Ra w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {3 x unit tail, 300 uA} 760 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 970 0 1 {name=p133 lab=ea}
C {lab_pin.sym} 720 1030 0 1 {name=p134 lab=foot}
C {sg13g2_pr/npn13G2.sym} 960 1000 0 0 {name=Qac1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 1000 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 970 0 1 {name=p135 lab=at}
C {lab_pin.sym} 940 1000 0 0 {name=p136 lab=k_p}
C {lab_pin.sym} 980 1030 0 1 {name=p137 lab=ae}
C {lab_pin.sym} 980 1000 0 1 {name=p138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1000 0 0 {name=Qac2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qac1} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 970 0 1 {name=p139 lab=ah}
C {lab_pin.sym} 1180 1000 0 0 {name=p140 lab=k_n}
C {lab_pin.sym} 1220 1030 0 1 {name=p141 lab=ae}
C {lab_pin.sym} 1220 1000 0 1 {name=p142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1000 0 0 {name=Qad1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 1480 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 970 0 1 {name=p143 lab=qa_n}
C {lab_pin.sym} 1420 1000 0 0 {name=p144 lab=out_n}
C {lab_pin.sym} 1460 1030 0 1 {name=p145 lab=at}
C {lab_pin.sym} 1460 1000 0 1 {name=p146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 1000 0 0 {name=Qad2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qad1} 1720 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 970 0 1 {name=p147 lab=qa_p}
C {lab_pin.sym} 1660 1000 0 0 {name=p148 lab=out_p}
C {lab_pin.sym} 1700 1030 0 1 {name=p149 lab=at}
C {lab_pin.sym} 1700 1000 0 1 {name=p150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 1200 0 0 {name=Qah1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=p151 lab=qa_n}
C {lab_pin.sym} -20 1200 0 0 {name=p152 lab=qa_p}
C {lab_pin.sym} 20 1230 0 1 {name=p153 lab=ah}
C {lab_pin.sym} 20 1200 0 1 {name=p154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 240 1200 0 0 {name=Qah2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qah1} 280 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1170 0 1 {name=p155 lab=qa_p}
C {lab_pin.sym} 220 1200 0 0 {name=p156 lab=qa_n}
C {lab_pin.sym} 260 1230 0 1 {name=p157 lab=ah}
C {lab_pin.sym} 260 1200 0 1 {name=p158 lab=vss}
C {sg13g2_pr/rppd.sym} 480 1200 0 0 {name=Rap w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 300 uA} 520 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1170 0 1 {name=p159 lab=vdd18}
C {lab_pin.sym} 480 1230 0 1 {name=p160 lab=qa_p}
C {sg13g2_pr/rppd.sym} 720 1200 0 0 {name=Ran w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rap} 760 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1170 0 1 {name=p161 lab=vdd18}
C {lab_pin.sym} 720 1230 0 1 {name=p162 lab=qa_n}
C {sg13g2_pr/cap_cpara.sym} 960 1200 0 0 {name=Cawp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1000 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 1170 0 1 {name=p163 lab=qa_p}
C {lab_pin.sym} 960 1230 0 1 {name=p164 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1200 0 0 {name=Cawn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1170 0 1 {name=p165 lab=qa_n}
C {lab_pin.sym} 1200 1230 0 1 {name=p166 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1200 0 0 {name=Cawe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 1480 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 1170 0 1 {name=p167 lab=ae}
C {lab_pin.sym} 1440 1230 0 1 {name=p168 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1680 1200 0 0 {name=Qb model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: latch tail} 1720 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 1170 0 1 {name=p169 lab=be}
C {lab_pin.sym} 1660 1200 0 0 {name=p170 lab=vbcml}
C {lab_pin.sym} 1700 1230 0 1 {name=p171 lab=eb}
C {lab_pin.sym} 1700 1200 0 1 {name=p172 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=Rb w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {3 x unit tail, 300 uA} 40 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1370 0 1 {name=p173 lab=eb}
C {lab_pin.sym} 0 1430 0 1 {name=p174 lab=foot}
C {sg13g2_pr/npn13G2.sym} 240 1400 0 0 {name=Qbc1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: clock pair} 280 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 1370 0 1 {name=p175 lab=bt}
C {lab_pin.sym} 220 1400 0 0 {name=p176 lab=k_n}
C {lab_pin.sym} 260 1430 0 1 {name=p177 lab=be}
C {lab_pin.sym} 260 1400 0 1 {name=p178 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 1400 0 0 {name=Qbc2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbc1} 520 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1370 0 1 {name=p179 lab=bh}
C {lab_pin.sym} 460 1400 0 0 {name=p180 lab=k_p}
C {lab_pin.sym} 500 1430 0 1 {name=p181 lab=be}
C {lab_pin.sym} 500 1400 0 1 {name=p182 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 1400 0 0 {name=Qbd1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: track pair} 760 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 1370 0 1 {name=p183 lab=out_n}
C {lab_pin.sym} 700 1400 0 0 {name=p184 lab=qa_p}
C {lab_pin.sym} 740 1430 0 1 {name=p185 lab=bt}
C {lab_pin.sym} 740 1400 0 1 {name=p186 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 1400 0 0 {name=Qbd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbd1} 1000 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1370 0 1 {name=p187 lab=out_p}
C {lab_pin.sym} 940 1400 0 0 {name=p188 lab=qa_n}
C {lab_pin.sym} 980 1430 0 1 {name=p189 lab=bt}
C {lab_pin.sym} 980 1400 0 1 {name=p190 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 1400 0 0 {name=Qbh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 1240 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1370 0 1 {name=p191 lab=out_n}
C {lab_pin.sym} 1180 1400 0 0 {name=p192 lab=out_p}
C {lab_pin.sym} 1220 1430 0 1 {name=p193 lab=bh}
C {lab_pin.sym} 1220 1400 0 1 {name=p194 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1440 1400 0 0 {name=Qbh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qbh1} 1480 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 1370 0 1 {name=p195 lab=out_p}
C {lab_pin.sym} 1420 1400 0 0 {name=p196 lab=out_n}
C {lab_pin.sym} 1460 1430 0 1 {name=p197 lab=bh}
C {lab_pin.sym} 1460 1400 0 1 {name=p198 lab=vss}
C {sg13g2_pr/rppd.sym} 1680 1400 0 0 {name=Rbp w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 300 uA} 1720 1340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1370 0 1 {name=p199 lab=vdd18}
C {lab_pin.sym} 1680 1430 0 1 {name=p200 lab=out_p}
C {sg13g2_pr/rppd.sym} 0 1600 0 0 {name=Rbn w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rbp} 40 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1570 0 1 {name=p201 lab=vdd18}
C {lab_pin.sym} 0 1630 0 1 {name=p202 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 240 1600 0 0 {name=Cbwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 280 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 1570 0 1 {name=p203 lab=out_p}
C {lab_pin.sym} 240 1630 0 1 {name=p204 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 1600 0 0 {name=Cbwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 520 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 1570 0 1 {name=p205 lab=out_n}
C {lab_pin.sym} 480 1630 0 1 {name=p206 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 720 1600 0 0 {name=Cbwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 760 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 1570 0 1 {name=p207 lab=be}
C {lab_pin.sym} 720 1630 0 1 {name=p208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1600 0 0 {name=Men l=0.13e-6 w=5e-6 ng=1 m=20 model=sg13_lv_nmos spiceprefix=X}
T {100 um: 25 mV drop at 2.6 mA} 1000 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 1570 0 1 {name=p209 lab=foot}
C {lab_pin.sym} 940 1600 0 0 {name=p210 lab=en}
C {lab_pin.sym} 980 1630 0 1 {name=p211 lab=vss}
C {lab_pin.sym} 980 1600 0 1 {name=p212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1600 0 0 {name=Cwck1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1240 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1570 0 1 {name=p213 lab=ck_p}
C {lab_pin.sym} 1200 1630 0 1 {name=p214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1440 1600 0 0 {name=Cwck2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1480 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 1570 0 1 {name=p215 lab=ck_n}
C {lab_pin.sym} 1440 1630 0 1 {name=p216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1680 1600 0 0 {name=Cwk1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1720 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 1570 0 1 {name=p217 lab=k_p}
C {lab_pin.sym} 1680 1630 0 1 {name=p218 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=Cwk2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 1 {name=p219 lab=k_n}
C {lab_pin.sym} 0 1830 0 1 {name=p220 lab=vss}
