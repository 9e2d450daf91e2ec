v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=vbcml}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=in_p}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=in_n}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=out_p}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=out_n}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Qt model=npn13G2 spiceprefix=X Nx=10}
T {Nx = 10: 1 mA, Vce 0.3 V at 1.35 V input} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vbcml}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=et}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vss}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=Rt w=1e-6 l=7e-6 model=rppd body=vss spiceprefix=X b=0 m=10}
T {10 x unit tail, 1000 uA} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 -30 0 1 {name=l4 lab=et}
C {lab_pin.sym} 300 30 0 1 {name=l5 lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: light load on the ring tap} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l6 lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l7 lab=in_p}
C {lab_pin.sym} 620 30 0 1 {name=l8 lab=tail}
C {lab_pin.sym} 620 0 0 1 {name=l9 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=1}
T {matches Q1} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l10 lab=out_p}
C {lab_pin.sym} 880 0 0 0 {name=l11 lab=in_n}
C {lab_pin.sym} 920 30 0 1 {name=l12 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l13 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {300 Ohm: 0.3 V at 1 mA} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l14 lab=vdd18}
C {lab_pin.sym} 1200 30 0 1 {name=l15 lab=out_p}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {matches R1} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 1 {name=l16 lab=vdd18}
C {lab_pin.sym} 1500 30 0 1 {name=l17 lab=out_n}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {wire to three loads} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 -30 0 1 {name=l18 lab=out_p}
C {lab_pin.sym} 1800 30 0 1 {name=l19 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 0 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {wire estimate} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 -30 0 1 {name=l20 lab=out_n}
C {lab_pin.sym} 2100 30 0 1 {name=l21 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C3 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 270 0 1 {name=l22 lab=in_p}
C {lab_pin.sym} 0 330 0 1 {name=l23 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 300 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l24 lab=in_n}
C {lab_pin.sym} 300 330 0 1 {name=l25 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 300 0 0 {name=C5 model=cparasitic C=3f spiceprefix=X}
T {wire estimate} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l26 lab=tail}
C {lab_pin.sym} 600 330 0 1 {name=l27 lab=vss}
