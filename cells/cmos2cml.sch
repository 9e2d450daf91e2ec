v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd12}
C {iopin.sym} -600 -380 0 0 {name=p2 lab=vdd18}
C {iopin.sym} -600 -360 0 0 {name=p3 lab=vss}
C {ipin.sym} -600 -340 0 0 {name=p4 lab=vbcml}
C {ipin.sym} -600 -320 0 0 {name=p5 lab=in}
C {opin.sym} -600 -300 0 0 {name=p6 lab=out_p}
C {opin.sym} -600 -280 0 0 {name=p7 lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 0.5 um: drives one HBT base} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=p8 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=p9 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p10 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 1 um: balanced edges} 240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -30 0 1 {name=p12 lab=vdd12}
C {lab_pin.sym} 180 0 0 0 {name=p13 lab=in}
C {lab_pin.sym} 220 30 0 1 {name=p14 lab=in_n}
C {lab_pin.sym} 220 0 0 1 {name=p15 lab=vdd12}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT, switched fully by 1.2 V} 440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 1 {name=p16 lab=out_n}
C {lab_pin.sym} 380 0 0 0 {name=p17 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=p18 lab=e}
C {lab_pin.sym} 420 0 0 1 {name=p19 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 620 -30 0 1 {name=p20 lab=out_p}
C {lab_pin.sym} 580 0 0 0 {name=p21 lab=in_n}
C {lab_pin.sym} 620 30 0 1 {name=p22 lab=e}
C {lab_pin.sym} 620 0 0 1 {name=p23 lab=vss}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: 100 uA unit tail} 840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 1 {name=p24 lab=e}
C {lab_pin.sym} 780 0 0 0 {name=p25 lab=vbcml}
C {lab_pin.sym} 820 30 0 1 {name=p26 lab=re}
C {lab_pin.sym} 820 0 0 1 {name=p27 lab=vss}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit tail resistor} 1040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -30 0 0 {name=p28 lab=re}
C {lab_pin.sym} 1000 30 0 0 {name=p29 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=RP w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kOhm: 0.3 V swing at 100 uA} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=p30 lab=vdd18}
C {lab_pin.sym} 1200 30 0 0 {name=p31 lab=out_p}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=RN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kOhm: 0.3 V swing at 100 uA} 1440 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1400 -30 0 0 {name=p32 lab=vdd18}
C {lab_pin.sym} 1400 30 0 0 {name=p33 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=Cout_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 1640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 -30 0 0 {name=p34 lab=out_p}
C {lab_pin.sym} 1600 30 0 0 {name=p35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cout_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 0 {name=p36 lab=out_n}
C {lab_pin.sym} 1800 30 0 0 {name=p37 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cin_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 2040 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -30 0 0 {name=p38 lab=in_n}
C {lab_pin.sym} 2000 30 0 0 {name=p39 lab=vss}
