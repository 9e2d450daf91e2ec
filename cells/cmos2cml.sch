v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd12}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vdd18}
C {iopin.sym} -400 -360 0 0 {name=p1002 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=vbcml}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=in}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=out_p}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=out_n}
C {ipin.sym} -400 -260 0 0 {name=p1007 lab=hold}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 0.5 um: drives one HBT base} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=in_n}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 1 um: balanced edges} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vdd12}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=in}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=in_n}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd12}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=QP model=npn13G2 spiceprefix=X Nx=1}
T {minimum HBT, switched fully by 1.2 V} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=e}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=QN model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=e}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QT model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: 100 uA unit tail} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=e}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vbcml}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=re}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=RT w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {unit tail resistor} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l20 lab=re}
C {lab_pin.sym} 1500 30 0 1 {name=l21 lab=vss}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=RP w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kOhm: 0.3 V swing at 100 uA} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l22 lab=vdd18}
C {lab_pin.sym} 1800 30 0 1 {name=l23 lab=out_p}
C {sg13g2_pr/rppd.sym} 2100 0 0 0 {name=RN w=1e-6 l=11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3 kOhm: 0.3 V swing at 100 uA} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l24 lab=vdd18}
C {lab_pin.sym} 2100 30 0 1 {name=l25 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=Cout_p model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l26 lab=out_p}
C {lab_pin.sym} 0 330 0 1 {name=l27 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=Cout_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l28 lab=out_n}
C {lab_pin.sym} 300 330 0 1 {name=l29 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=Cin_n model=cparasitic C=5f spiceprefix=X}
T {estimated wire load} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l30 lab=in_n}
C {lab_pin.sym} 600 330 0 1 {name=l31 lab=vss}
