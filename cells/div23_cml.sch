v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd18}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -360 0 0 {name=p3 lab=vbcml}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=p}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=in_p}
C {ipin.sym} -600 -300 0 0 {name=p6 lab=in_n}
C {ipin.sym} -600 -280 0 0 {name=p7 lab=mod_in_p}
C {ipin.sym} -600 -260 0 0 {name=p8 lab=mod_in_n}
C {opin.sym} -600 -240 0 0 {name=p9 lab=out_p}
C {opin.sym} -600 -220 0 0 {name=p10 lab=out_n}
C {opin.sym} -600 -200 0 0 {name=p11 lab=mod_out_p}
C {opin.sym} -600 -180 0 0 {name=p12 lab=mod_out_n}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=RCS w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.45 V drop: clock high near 1.35 V} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -30 0 0 {name=p13 lab=vdd18}
C {lab_pin.sym} 0 30 0 0 {name=p14 lab=cktop}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=RCP w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.35 V clock swing at 300 uA} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -30 0 0 {name=p15 lab=cktop}
C {lab_pin.sym} 200 30 0 0 {name=p16 lab=ck_p}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=RCN w=1e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.35 V clock swing at 300 uA} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 -30 0 0 {name=p17 lab=cktop}
C {lab_pin.sym} 400 30 0 0 {name=p18 lab=ck_n}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QCP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT, light load on the driver} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=p19 lab=ck_n}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=in_p}
C {lab_pin.sym} 620 30 0 1 {name=p21 lab=cke}
C {lab_pin.sym} 620 0 0 1 {name=p22 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QCN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 -30 0 1 {name=p23 lab=ck_p}
C {lab_pin.sym} 780 0 0 0 {name=p24 lab=in_n}
C {lab_pin.sym} 820 30 0 1 {name=p25 lab=cke}
C {lab_pin.sym} 820 0 0 1 {name=p26 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QTC model=npn13G2 spiceprefix=X Nx=3}
T {Nx = 3: 300 uA unit tail} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -30 0 1 {name=p27 lab=cke}
C {lab_pin.sym} 980 0 0 0 {name=p28 lab=vbcml}
C {lab_pin.sym} 1020 30 0 1 {name=p29 lab=ckr}
C {lab_pin.sym} 1020 0 0 1 {name=p30 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RTC w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=3}
T {unit tail resistor} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=p31 lab=ckr}
C {lab_pin.sym} 1200 30 0 0 {name=p32 lab=vss}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RREF w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {same load as a latch at half its current} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=p33 lab=vdd18}
C {lab_pin.sym} 1400 30 0 0 {name=p34 lab=vref}
C {sg13g2_pr/npn13G2.sym} 1600 0 0 0 {name=QTREF model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: 100 uA unit tail} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 -30 0 1 {name=p35 lab=vref}
C {lab_pin.sym} 1580 0 0 0 {name=p36 lab=vbcml}
C {lab_pin.sym} 1620 30 0 1 {name=p37 lab=refr}
C {lab_pin.sym} 1620 0 0 1 {name=p38 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RTREF w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit tail resistor} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=p39 lab=refr}
C {lab_pin.sym} 1800 30 0 0 {name=p40 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CREF model=cap_cmim w=10e-6 l=10e-6 m=1 spiceprefix=X}
T {150 fF: holds vref against kickback} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=p41 lab=vref}
C {lab_pin.sym} 2000 30 0 0 {name=p42 lab=vdd18}
C {sg13g2_pr/npn13G2.sym} 2200 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {common emitter, static} 2240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -30 0 1 {name=p43 lab=p_n}
C {lab_pin.sym} 2180 0 0 0 {name=p44 lab=p}
C {lab_pin.sym} 2220 30 0 1 {name=p45 lab=pe}
C {lab_pin.sym} 2220 0 0 1 {name=p46 lab=vss}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RPE w=1e-6 l=15.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {about 100 uA from a 1.2 V bit} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 0 {name=p47 lab=pe}
C {lab_pin.sym} 0 230 0 0 {name=p48 lab=vss}
C {sg13g2_pr/rppd.sym} 200 200 0 0 {name=RPL w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V drop at 100 uA} 240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 170 0 0 {name=p49 lab=vdd18}
C {lab_pin.sym} 200 230 0 0 {name=p50 lab=p_n}
C {sg13g2_pr/npn13G2.sym} 400 200 0 0 {name=QL1D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 170 0 1 {name=p51 lab=q1_p}
C {lab_pin.sym} 380 200 0 0 {name=p52 lab=out_p}
C {lab_pin.sym} 420 230 0 1 {name=p53 lab=L1_et}
C {lab_pin.sym} 420 200 0 1 {name=p54 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 200 0 0 {name=QL1D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 170 0 1 {name=p55 lab=q1_p}
C {lab_pin.sym} 580 200 0 0 {name=p56 lab=sw_p}
C {lab_pin.sym} 620 230 0 1 {name=p57 lab=L1_et}
C {lab_pin.sym} 620 200 0 1 {name=p58 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 200 0 0 {name=QL1R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 170 0 1 {name=p59 lab=q1_n}
C {lab_pin.sym} 780 200 0 0 {name=p60 lab=vref}
C {lab_pin.sym} 820 230 0 1 {name=p61 lab=L1_et}
C {lab_pin.sym} 820 200 0 1 {name=p62 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 200 0 0 {name=QL1HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 1040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 170 0 1 {name=p63 lab=q1_p}
C {lab_pin.sym} 980 200 0 0 {name=p64 lab=q1_n}
C {lab_pin.sym} 1020 230 0 1 {name=p65 lab=L1_eh}
C {lab_pin.sym} 1020 200 0 1 {name=p66 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=QL1HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 170 0 1 {name=p67 lab=q1_n}
C {lab_pin.sym} 1180 200 0 0 {name=p68 lab=q1_p}
C {lab_pin.sym} 1220 230 0 1 {name=p69 lab=L1_eh}
C {lab_pin.sym} 1220 200 0 1 {name=p70 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 200 0 0 {name=QL1CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 1440 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 170 0 1 {name=p71 lab=L1_et}
C {lab_pin.sym} 1380 200 0 0 {name=p72 lab=ck_n}
C {lab_pin.sym} 1420 230 0 1 {name=p73 lab=L1_ec}
C {lab_pin.sym} 1420 200 0 1 {name=p74 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 200 0 0 {name=QL1CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 170 0 1 {name=p75 lab=L1_eh}
C {lab_pin.sym} 1580 200 0 0 {name=p76 lab=ck_p}
C {lab_pin.sym} 1620 230 0 1 {name=p77 lab=L1_ec}
C {lab_pin.sym} 1620 200 0 1 {name=p78 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 200 0 0 {name=QTL1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 1840 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 170 0 1 {name=p79 lab=L1_ec}
C {lab_pin.sym} 1780 200 0 0 {name=p80 lab=vbcml}
C {lab_pin.sym} 1820 230 0 1 {name=p81 lab=L1_re}
C {lab_pin.sym} 1820 200 0 1 {name=p82 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 200 0 0 {name=RTL1 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 2040 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 170 0 0 {name=p83 lab=L1_re}
C {lab_pin.sym} 2000 230 0 0 {name=p84 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 200 0 0 {name=RL1P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 2240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 170 0 0 {name=p85 lab=vdd18}
C {lab_pin.sym} 2200 230 0 0 {name=p86 lab=q1_n}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RL1N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 370 0 0 {name=p87 lab=vdd18}
C {lab_pin.sym} 0 430 0 0 {name=p88 lab=q1_p}
C {sg13g2_pr/cap_cpara.sym} 200 400 0 0 {name=CL1q1_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 370 0 0 {name=p89 lab=q1_n}
C {lab_pin.sym} 200 430 0 0 {name=p90 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 400 0 0 {name=CL1q1_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 370 0 0 {name=p91 lab=q1_p}
C {lab_pin.sym} 400 430 0 0 {name=p92 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 400 0 0 {name=QL2DP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 370 0 1 {name=p93 lab=out_n}
C {lab_pin.sym} 580 400 0 0 {name=p94 lab=q1_p}
C {lab_pin.sym} 620 430 0 1 {name=p95 lab=L2_et}
C {lab_pin.sym} 620 400 0 1 {name=p96 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 400 0 0 {name=QL2DN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 370 0 1 {name=p97 lab=out_p}
C {lab_pin.sym} 780 400 0 0 {name=p98 lab=q1_n}
C {lab_pin.sym} 820 430 0 1 {name=p99 lab=L2_et}
C {lab_pin.sym} 820 400 0 1 {name=p100 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 400 0 0 {name=QL2HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 1040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 1 {name=p101 lab=out_n}
C {lab_pin.sym} 980 400 0 0 {name=p102 lab=out_p}
C {lab_pin.sym} 1020 430 0 1 {name=p103 lab=L2_eh}
C {lab_pin.sym} 1020 400 0 1 {name=p104 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 400 0 0 {name=QL2HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1220 370 0 1 {name=p105 lab=out_p}
C {lab_pin.sym} 1180 400 0 0 {name=p106 lab=out_n}
C {lab_pin.sym} 1220 430 0 1 {name=p107 lab=L2_eh}
C {lab_pin.sym} 1220 400 0 1 {name=p108 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 400 0 0 {name=QL2CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 1440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 370 0 1 {name=p109 lab=L2_et}
C {lab_pin.sym} 1380 400 0 0 {name=p110 lab=ck_p}
C {lab_pin.sym} 1420 430 0 1 {name=p111 lab=L2_ec}
C {lab_pin.sym} 1420 400 0 1 {name=p112 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 400 0 0 {name=QL2CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 370 0 1 {name=p113 lab=L2_eh}
C {lab_pin.sym} 1580 400 0 0 {name=p114 lab=ck_n}
C {lab_pin.sym} 1620 430 0 1 {name=p115 lab=L2_ec}
C {lab_pin.sym} 1620 400 0 1 {name=p116 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 400 0 0 {name=QTL2 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 370 0 1 {name=p117 lab=L2_ec}
C {lab_pin.sym} 1780 400 0 0 {name=p118 lab=vbcml}
C {lab_pin.sym} 1820 430 0 1 {name=p119 lab=L2_re}
C {lab_pin.sym} 1820 400 0 1 {name=p120 lab=vss}
C {sg13g2_pr/rppd.sym} 2000 400 0 0 {name=RTL2 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 2040 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 370 0 0 {name=p121 lab=L2_re}
C {lab_pin.sym} 2000 430 0 0 {name=p122 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 400 0 0 {name=RL2P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 2240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 370 0 0 {name=p123 lab=vdd18}
C {lab_pin.sym} 2200 430 0 0 {name=p124 lab=out_p}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RL2N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 0 {name=p125 lab=vdd18}
C {lab_pin.sym} 0 630 0 0 {name=p126 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 200 600 0 0 {name=CL2out_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 570 0 0 {name=p127 lab=out_p}
C {lab_pin.sym} 200 630 0 0 {name=p128 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 600 0 0 {name=CL2out_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 440 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 570 0 0 {name=p129 lab=out_n}
C {lab_pin.sym} 400 630 0 0 {name=p130 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 600 0 0 {name=QL3D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=p131 lab=mod_out_p}
C {lab_pin.sym} 580 600 0 0 {name=p132 lab=mod_in_n}
C {lab_pin.sym} 620 630 0 1 {name=p133 lab=L3_et}
C {lab_pin.sym} 620 600 0 1 {name=p134 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 600 0 0 {name=QL3D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 820 570 0 1 {name=p135 lab=mod_out_p}
C {lab_pin.sym} 780 600 0 0 {name=p136 lab=out_n}
C {lab_pin.sym} 820 630 0 1 {name=p137 lab=L3_et}
C {lab_pin.sym} 820 600 0 1 {name=p138 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 600 0 0 {name=QL3R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 1040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 570 0 1 {name=p139 lab=mod_out_n}
C {lab_pin.sym} 980 600 0 0 {name=p140 lab=vref}
C {lab_pin.sym} 1020 630 0 1 {name=p141 lab=L3_et}
C {lab_pin.sym} 1020 600 0 1 {name=p142 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 600 0 0 {name=QL3HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=p143 lab=mod_out_p}
C {lab_pin.sym} 1180 600 0 0 {name=p144 lab=mod_out_n}
C {lab_pin.sym} 1220 630 0 1 {name=p145 lab=L3_eh}
C {lab_pin.sym} 1220 600 0 1 {name=p146 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 600 0 0 {name=QL3HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1420 570 0 1 {name=p147 lab=mod_out_n}
C {lab_pin.sym} 1380 600 0 0 {name=p148 lab=mod_out_p}
C {lab_pin.sym} 1420 630 0 1 {name=p149 lab=L3_eh}
C {lab_pin.sym} 1420 600 0 1 {name=p150 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 600 0 0 {name=QL3CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 1640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1620 570 0 1 {name=p151 lab=L3_et}
C {lab_pin.sym} 1580 600 0 0 {name=p152 lab=ck_n}
C {lab_pin.sym} 1620 630 0 1 {name=p153 lab=L3_ec}
C {lab_pin.sym} 1620 600 0 1 {name=p154 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 600 0 0 {name=QL3CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1820 570 0 1 {name=p155 lab=L3_eh}
C {lab_pin.sym} 1780 600 0 0 {name=p156 lab=ck_p}
C {lab_pin.sym} 1820 630 0 1 {name=p157 lab=L3_ec}
C {lab_pin.sym} 1820 600 0 1 {name=p158 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 600 0 0 {name=QTL3 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 2040 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 570 0 1 {name=p159 lab=L3_ec}
C {lab_pin.sym} 1980 600 0 0 {name=p160 lab=vbcml}
C {lab_pin.sym} 2020 630 0 1 {name=p161 lab=L3_re}
C {lab_pin.sym} 2020 600 0 1 {name=p162 lab=vss}
C {sg13g2_pr/rppd.sym} 2200 600 0 0 {name=RTL3 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 2240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 570 0 0 {name=p163 lab=L3_re}
C {lab_pin.sym} 2200 630 0 0 {name=p164 lab=vss}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RL3P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 0 {name=p165 lab=vdd18}
C {lab_pin.sym} 0 830 0 0 {name=p166 lab=mod_out_n}
C {sg13g2_pr/rppd.sym} 200 800 0 0 {name=RL3N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 770 0 0 {name=p167 lab=vdd18}
C {lab_pin.sym} 200 830 0 0 {name=p168 lab=mod_out_p}
C {sg13g2_pr/cap_cpara.sym} 400 800 0 0 {name=CL3mod_out_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 440 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 770 0 0 {name=p169 lab=mod_out_n}
C {lab_pin.sym} 400 830 0 0 {name=p170 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 800 0 0 {name=CL3mod_out_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 640 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 770 0 0 {name=p171 lab=mod_out_p}
C {lab_pin.sym} 600 830 0 0 {name=p172 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 800 0 0 {name=QL4D0 model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT: 200 uA is near peak fT} 840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 770 0 1 {name=p173 lab=sw_p}
C {lab_pin.sym} 780 800 0 0 {name=p174 lab=mod_out_n}
C {lab_pin.sym} 820 830 0 1 {name=p175 lab=L4_et}
C {lab_pin.sym} 820 800 0 1 {name=p176 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1000 800 0 0 {name=QL4D1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1020 770 0 1 {name=p177 lab=sw_p}
C {lab_pin.sym} 980 800 0 0 {name=p178 lab=p_n}
C {lab_pin.sym} 1020 830 0 1 {name=p179 lab=L4_et}
C {lab_pin.sym} 1020 800 0 1 {name=p180 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 800 0 0 {name=QL4R model=npn13G2 spiceprefix=X Nx=1}
T {compares against vref} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 770 0 1 {name=p181 lab=sw_n}
C {lab_pin.sym} 1180 800 0 0 {name=p182 lab=vref}
C {lab_pin.sym} 1220 830 0 1 {name=p183 lab=L4_et}
C {lab_pin.sym} 1220 800 0 1 {name=p184 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1400 800 0 0 {name=QL4HP model=npn13G2 spiceprefix=X Nx=1}
T {hold pair, minimum HBT} 1440 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 770 0 1 {name=p185 lab=sw_p}
C {lab_pin.sym} 1380 800 0 0 {name=p186 lab=sw_n}
C {lab_pin.sym} 1420 830 0 1 {name=p187 lab=L4_eh}
C {lab_pin.sym} 1420 800 0 1 {name=p188 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 800 0 0 {name=QL4HN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1620 770 0 1 {name=p189 lab=sw_n}
C {lab_pin.sym} 1580 800 0 0 {name=p190 lab=sw_p}
C {lab_pin.sym} 1620 830 0 1 {name=p191 lab=L4_eh}
C {lab_pin.sym} 1620 800 0 1 {name=p192 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1800 800 0 0 {name=QL4CT model=npn13G2 spiceprefix=X Nx=1}
T {clock pair, minimum HBT} 1840 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 770 0 1 {name=p193 lab=L4_et}
C {lab_pin.sym} 1780 800 0 0 {name=p194 lab=ck_p}
C {lab_pin.sym} 1820 830 0 1 {name=p195 lab=L4_ec}
C {lab_pin.sym} 1820 800 0 1 {name=p196 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2000 800 0 0 {name=QL4CH model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 2020 770 0 1 {name=p197 lab=L4_eh}
C {lab_pin.sym} 1980 800 0 0 {name=p198 lab=ck_n}
C {lab_pin.sym} 2020 830 0 1 {name=p199 lab=L4_ec}
C {lab_pin.sym} 2020 800 0 1 {name=p200 lab=vss}
C {sg13g2_pr/npn13G2.sym} 2200 800 0 0 {name=QTL4 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 200 uA unit tail} 2240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 770 0 1 {name=p201 lab=L4_ec}
C {lab_pin.sym} 2180 800 0 0 {name=p202 lab=vbcml}
C {lab_pin.sym} 2220 830 0 1 {name=p203 lab=L4_re}
C {lab_pin.sym} 2220 800 0 1 {name=p204 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1000 0 0 {name=RTL4 w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=2}
T {unit tail resistor} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 970 0 0 {name=p205 lab=L4_re}
C {lab_pin.sym} 0 1030 0 0 {name=p206 lab=vss}
C {sg13g2_pr/rppd.sym} 200 1000 0 0 {name=RL4P w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 970 0 0 {name=p207 lab=vdd18}
C {lab_pin.sym} 200 1030 0 0 {name=p208 lab=sw_n}
C {sg13g2_pr/rppd.sym} 400 1000 0 0 {name=RL4N w=1e-6 l=5.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {1.5 kOhm: 0.3 V swing at 200 uA} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 970 0 0 {name=p209 lab=vdd18}
C {lab_pin.sym} 400 1030 0 0 {name=p210 lab=sw_p}
C {sg13g2_pr/cap_cpara.sym} 600 1000 0 0 {name=CL4sw_n model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 970 0 0 {name=p211 lab=sw_n}
C {lab_pin.sym} 600 1030 0 0 {name=p212 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1000 0 0 {name=CL4sw_p model=cparasitic C=4f spiceprefix=X}
T {estimated wire load} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 970 0 0 {name=p213 lab=sw_p}
C {lab_pin.sym} 800 1030 0 0 {name=p214 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 1000 0 0 {name=Cck_p model=cparasitic C=8f spiceprefix=X}
T {clock wire to four latches} 1040 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 970 0 0 {name=p215 lab=ck_p}
C {lab_pin.sym} 1000 1030 0 0 {name=p216 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1000 0 0 {name=Cck_n model=cparasitic C=8f spiceprefix=X}
T {clock wire to four latches} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 970 0 0 {name=p217 lab=ck_n}
C {lab_pin.sym} 1200 1030 0 0 {name=p218 lab=vss}
