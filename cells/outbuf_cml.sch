v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p3 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p4 lab=in_p}
C {ipin.sym} -400 -320 0 0 {name=p5 lab=in_n}
C {opin.sym} -400 -300 0 0 {name=p6 lab=clk_p}
C {opin.sym} -400 -280 0 0 {name=p7 lab=clk_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qta model=npn13G2 spiceprefix=X Nx=10}
T {2 x Nx = 10: 2 mA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=vbcml}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=eta}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
C {sg13g2_pr/rppd.sym} 240 0 0 0 {name=Rta w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
T {10 x unit tail, 1000 uA} 280 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 -30 0 1 {name=p12 lab=eta}
C {lab_pin.sym} 240 30 0 1 {name=p13 lab=vss}
C {sg13g2_pr/npn13G2.sym} 480 0 0 0 {name=Qtb model=npn13G2 spiceprefix=X Nx=10}
T {matches Qta} 520 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -30 0 1 {name=p14 lab=tail}
C {lab_pin.sym} 460 0 0 0 {name=p15 lab=vbcml}
C {lab_pin.sym} 500 30 0 1 {name=p16 lab=etb}
C {lab_pin.sym} 500 0 0 1 {name=p17 lab=vss}
C {sg13g2_pr/rppd.sym} 720 0 0 0 {name=Rtb w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
T {matches Rta} 760 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -30 0 1 {name=p18 lab=etb}
C {lab_pin.sym} 720 30 0 1 {name=p19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 960 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=2}
T {Nx = 2: 2 mA below the fT peak} 1000 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -30 0 1 {name=p20 lab=clk_n}
C {lab_pin.sym} 940 0 0 0 {name=p21 lab=in_p}
C {lab_pin.sym} 980 30 0 1 {name=p22 lab=tail}
C {lab_pin.sym} 980 0 0 1 {name=p23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=2}
T {matches Q1} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=p24 lab=clk_p}
C {lab_pin.sym} 1180 0 0 0 {name=p25 lab=in_n}
C {lab_pin.sym} 1220 30 0 1 {name=p26 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=p27 lab=vss}
C {sg13g2_pr/rppd.sym} 1440 0 0 0 {name=R1 w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {150 Ohm: 0.3 V at 2 mA} 1480 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1440 -30 0 1 {name=p28 lab=vdd18}
C {lab_pin.sym} 1440 30 0 1 {name=p29 lab=clk_p}
C {sg13g2_pr/rppd.sym} 1680 0 0 0 {name=R2 w=4e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 1720 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -30 0 1 {name=p30 lab=vdd18}
C {lab_pin.sym} 1680 30 0 1 {name=p31 lab=clk_n}
C {sg13g2_pr/cap_cpara.sym} 0 200 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 40 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 170 0 1 {name=p32 lab=clk_p}
C {lab_pin.sym} 0 230 0 1 {name=p33 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 240 200 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
T {wire estimate} 280 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 240 170 0 1 {name=p34 lab=clk_n}
C {lab_pin.sym} 240 230 0 1 {name=p35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 480 200 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 520 140 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 170 0 1 {name=p36 lab=tail}
C {lab_pin.sym} 480 230 0 1 {name=p37 lab=vss}
