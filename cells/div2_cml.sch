v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=restart}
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
C {lab_pin.sym} 720 30 0 1 {name=p18 lab=vss}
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
C {lab_pin.sym} 1680 30 0 1 {name=p28 lab=vss}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=Qm model=npn13G2 spiceprefix=X Nx=6}
T {Nx = 6: latch tail} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 170 0 1 {name=p29 lab=me}
C {lab_pin.sym} -20 200 0 0 {name=p30 lab=vbcml}
C {lab_pin.sym} 20 230 0 1 {name=p31 lab=em}
C {lab_pin.sym} 20 200 0 1 {name=p32 lab=vss}
C {sg13g2_pr/rppd.sym} 240 200 0 0 {name=Rm w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=6}
T {6 x unit tail, 600 uA} 280 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 170 0 1 {name=p33 lab=em}
C {lab_pin.sym} 240 230 0 1 {name=p34 lab=vss}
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
C {lab_pin.sym} 940 200 0 0 {name=p44 lab=out_n}
C {lab_pin.sym} 980 230 0 1 {name=p45 lab=mt}
C {lab_pin.sym} 980 200 0 1 {name=p46 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 200 0 0 {name=Qmd2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qmd1} 1240 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 170 0 1 {name=p47 lab=qm_p}
C {lab_pin.sym} 1180 200 0 0 {name=p48 lab=out_p}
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
C {lab_pin.sym} 1440 430 0 1 {name=p74 lab=vss}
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
C {lab_pin.sym} 260 570 0 1 {name=p83 lab=out_n}
C {lab_pin.sym} 220 600 0 0 {name=p84 lab=qm_p}
C {lab_pin.sym} 260 630 0 1 {name=p85 lab=lt}
C {lab_pin.sym} 260 600 0 1 {name=p86 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 600 0 0 {name=Qld2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qld1} 520 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 570 0 1 {name=p87 lab=out_p}
C {lab_pin.sym} 460 600 0 0 {name=p88 lab=qm_n}
C {lab_pin.sym} 500 630 0 1 {name=p89 lab=lt}
C {lab_pin.sym} 500 600 0 1 {name=p90 lab=vss}
C {sg13g2_pr/npn13G2.sym} 720 600 0 0 {name=Qlh1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: hold pair} 760 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 570 0 1 {name=p91 lab=out_n}
C {lab_pin.sym} 700 600 0 0 {name=p92 lab=out_p}
C {lab_pin.sym} 740 630 0 1 {name=p93 lab=lh}
C {lab_pin.sym} 740 600 0 1 {name=p94 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 600 0 0 {name=Qlh2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Qlh1} 1000 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 570 0 1 {name=p95 lab=out_p}
C {lab_pin.sym} 940 600 0 0 {name=p96 lab=out_n}
C {lab_pin.sym} 980 630 0 1 {name=p97 lab=lh}
C {lab_pin.sym} 980 600 0 1 {name=p98 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=Rlp w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {0.3 V at 600 uA} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=p99 lab=vdd18}
C {lab_pin.sym} 1200 630 0 1 {name=p100 lab=out_p}
C {sg13g2_pr/rppd.sym} 1440 600 0 0 {name=Rln w=1e-6 l=1.7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches Rlp} 1480 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 570 0 1 {name=p101 lab=vdd18}
C {lab_pin.sym} 1440 630 0 1 {name=p102 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1680 600 0 0 {name=Clwp model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 1720 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 570 0 1 {name=p103 lab=out_p}
C {lab_pin.sym} 1680 630 0 1 {name=p104 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=Clwn model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 770 0 1 {name=p105 lab=out_n}
C {lab_pin.sym} 0 830 0 1 {name=p106 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 800 0 0 {name=Clwe model=cparasitic C=2f spiceprefix=X}
T {wire estimate} 280 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 770 0 1 {name=p107 lab=le}
C {lab_pin.sym} 240 830 0 1 {name=p108 lab=vss}
C {sg13g2_pr/rppd.sym} 480 800 0 0 {name=Rr w=1e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {600 Ohm: master low by 0.5 V} 520 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 770 0 1 {name=p109 lab=qm_p}
C {lab_pin.sym} 480 830 0 1 {name=p110 lab=rs}
C {sg13g2_pr/sg13_hv_nmos.sym} 720 800 0 0 {name=Mr l=0.45e-6 w=20e-6 ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: drain sees vdd18 when off} 760 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 740 770 0 1 {name=p111 lab=rs}
C {lab_pin.sym} 700 800 0 0 {name=p112 lab=restart}
C {lab_pin.sym} 740 830 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 740 800 0 1 {name=p114 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 960 800 0 0 {name=Cwck1 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1000 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 960 770 0 1 {name=p115 lab=ck_p}
C {lab_pin.sym} 960 830 0 1 {name=p116 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 800 0 0 {name=Cwck2 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 1240 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 770 0 1 {name=p117 lab=ck_n}
C {lab_pin.sym} 1200 830 0 1 {name=p118 lab=vss}
