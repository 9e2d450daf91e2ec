v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=vref}
C {iopin.sym} -400 -320 0 0 {name=p1004 lab=ib_ldo}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=vring}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MB1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {receives 10 uA from the bandgap} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd18}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ib_ldo}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ib_ldo}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=MB2 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {copies 10 uA} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vdd18}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=ib_ldo}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=nb}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MB3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 2 um: matches the sinks} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=nb}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=nb}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M1 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 8 um: low gm sets the loop gain} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=d1}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=fb}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M2 l=8u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 8 um: low gm sets the loop gain} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=n1}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=vref}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=M3 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L = 2 um: first-stage gain} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=vdd18}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=d1}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L = 2 um: first-stage gain} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=vdd18}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=d1}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=n1}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA tail} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=tail}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=nb}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=s5}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: small drop} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=s5}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vss}
C {sg13g2_pr/rppd.sym} 300 300 0 0 {name=R1 w=1u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
T {26 kOhm: zero at 130 kHz, under the light-load crossover} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 270 0 1 {name=l36 lab=n1}
C {lab_pin.sym} 300 330 0 1 {name=l37 lab=nz}
C {sg13g2_pr/cap_cmim.sym} 600 300 0 0 {name=C1 model=cap_cmim w=180u l=180u m=1 spiceprefix=X}
T {49 pF: dominant pole, 44 deg or more from 12 uA to 6 mA} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 270 0 1 {name=l38 lab=nz}
C {lab_pin.sym} 600 330 0 1 {name=l39 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=M7 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {second-stage gain, follows vdd18} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l40 lab=vdd18}
C {lab_pin.sym} 880 300 0 0 {name=l41 lab=n1}
C {lab_pin.sym} 920 330 0 1 {name=l42 lab=nd}
C {lab_pin.sym} 920 300 0 1 {name=l43 lab=vdd18}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=M12 l=1u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L = 1 um: mirror to M13} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=nd}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=nd}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=s8}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 300 0 0 {name=M13 l=1u w=8u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
T {hv: ng reaches 1.4 V} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l48 lab=ng}
C {lab_pin.sym} 1480 300 0 0 {name=l49 lab=nd}
C {lab_pin.sym} 1520 330 0 1 {name=l50 lab=s8}
C {lab_pin.sym} 1520 300 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=M9 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {switch: small drop} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l52 lab=s8}
C {lab_pin.sym} 1780 300 0 0 {name=l53 lab=en}
C {lab_pin.sym} 1820 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 300 0 0 {name=M14 l=0.45u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1:100 of the pass device, holds its gate to vdd18} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 270 0 1 {name=l56 lab=vdd18}
C {lab_pin.sym} 2080 300 0 0 {name=l57 lab=ng}
C {lab_pin.sym} 2120 330 0 1 {name=l58 lab=ng}
C {lab_pin.sym} 2120 300 0 1 {name=l59 lab=vdd18}
C {sg13g2_pr/cap_cmim.sym} 0 600 0 0 {name=C3 model=cap_cmim w=82u l=82u m=1 spiceprefix=X}
T {holds the pass gate to vdd18 at 10 MHz} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l60 lab=ng}
C {lab_pin.sym} 0 630 0 1 {name=l61 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 600 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: turns the pass device off at en low} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l62 lab=vdd18}
C {lab_pin.sym} 280 600 0 0 {name=l63 lab=en}
C {lab_pin.sym} 320 630 0 1 {name=l64 lab=ng}
C {lab_pin.sym} 320 600 0 1 {name=l65 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 600 0 0 {name=M11 l=0.45u w=5000u ng=500 m=1 model=sg13_hv_pmos spiceprefix=X}
T {W = 5 mm: low drain conductance at 0.19 V drop} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l66 lab=vdd18}
C {lab_pin.sym} 580 600 0 0 {name=l67 lab=ng}
C {lab_pin.sym} 620 630 0 1 {name=l68 lab=vring}
C {lab_pin.sym} 620 600 0 1 {name=l69 lab=vdd18}
C {sg13g2_pr/rppd.sym} 900 600 0 0 {name=R2 w=4u l=15.4u model=rppd body=vss spiceprefix=X b=0 m=1}
T {1 kOhm over 4 kOhm: 1.5 V from 1.2 V and a 300 uA minimum load} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 1 {name=l70 lab=vring}
C {lab_pin.sym} 900 630 0 1 {name=l71 lab=fb}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R3 w=4u l=61.5u model=rppd body=vss spiceprefix=X b=0 m=1}
T {The minimum load keeps the output pole above 50 kHz before ring_en} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 570 0 1 {name=l72 lab=fb}
C {lab_pin.sym} 1200 630 0 1 {name=l73 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1500 600 0 0 {name=C2 model=cap_cmim w=70u l=70u m=82 spiceprefix=X}
T {600 pF: sets the rejection at 10 MHz} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 570 0 1 {name=l74 lab=vring}
C {lab_pin.sym} 1500 630 0 1 {name=l75 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 600 0 0 {name=CW1 model=cparasitic C=200f spiceprefix=X}
C {lab_pin.sym} 1800 570 0 1 {name=l76 lab=vring}
C {lab_pin.sym} 1800 630 0 1 {name=l77 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 600 0 0 {name=CW2 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2100 570 0 1 {name=l78 lab=ng}
C {lab_pin.sym} 2100 630 0 1 {name=l79 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 900 0 0 {name=CW3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 870 0 1 {name=l80 lab=n1}
C {lab_pin.sym} 0 930 0 1 {name=l81 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 900 0 0 {name=CW4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 870 0 1 {name=l82 lab=fb}
C {lab_pin.sym} 300 930 0 1 {name=l83 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 900 0 0 {name=CW5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 870 0 1 {name=l84 lab=nb}
C {lab_pin.sym} 600 930 0 1 {name=l85 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 900 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 870 0 1 {name=l86 lab=nd}
C {lab_pin.sym} 900 930 0 1 {name=l87 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 900 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l88 lab=ib_ldo}
C {lab_pin.sym} 1200 930 0 1 {name=l89 lab=vss}
