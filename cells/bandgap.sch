v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd18}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=fast_start}
C {opin.sym} -400 -320 0 0 {name=p1004 lab=vref}
C {opin.sym} -400 -300 0 0 {name=p1005 lab=vrefp}
C {opin.sym} -400 -280 0 0 {name=p1006 lab=vpreset}
C {opin.sym} -400 -260 0 0 {name=p1007 lab=vbcml}
C {iopin.sym} -400 -240 0 0 {name=p1008 lab=ib_ring}
C {iopin.sym} -400 -220 0 0 {name=p1009 lab=ib_ldo}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L = 2 um: mirror accuracy at 10 uA} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd18}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vb}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L = 2 um: mirror accuracy at 10 uA} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=vdd18}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=pg}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vdd18}
C {sg13g2_pr/npn13G2.sym} 600 0 0 0 {name=Q1 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: unit of the 1:8 pair} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=vb}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=vb}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 0 0 0 {name=Q2 model=npn13G2 spiceprefix=X Nx=8}
T {Nx = 8: 54 mV delta VBE at 27 C} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=pg}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=vb}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=e2}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R1 w=1u l=21u model=rppd body=vss spiceprefix=X b=0 m=1}
T {5.5 kOhm: 10 uA PTAT} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 1 {name=l16 lab=e2}
C {lab_pin.sym} 1200 30 0 1 {name=l17 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MS1 l=5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {L = 5 um: weak pull-down, about 1 uA} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l18 lab=su}
C {lab_pin.sym} 1480 0 0 0 {name=l19 lab=en}
C {lab_pin.sym} 1520 30 0 1 {name=l20 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MS2 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5 uA copy of the core current lifts su} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l22 lab=vdd18}
C {lab_pin.sym} 1780 0 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1820 30 0 1 {name=l24 lab=su}
C {lab_pin.sym} 1820 0 0 1 {name=l25 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 0 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: kicks current into vb while su is low} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l26 lab=vdd18}
C {lab_pin.sym} 2080 0 0 0 {name=l27 lab=su}
C {lab_pin.sym} 2120 30 0 1 {name=l28 lab=vb}
C {lab_pin.sym} 2120 0 0 1 {name=l29 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MS4 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: holds the kick off at en low} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l30 lab=vdd18}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=en}
C {lab_pin.sym} 20 330 0 1 {name=l32 lab=su}
C {lab_pin.sym} 20 300 0 1 {name=l33 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=ME1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: stays off at en = 1.2 V} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l34 lab=vdd18}
C {lab_pin.sym} 280 300 0 0 {name=l35 lab=en}
C {lab_pin.sym} 320 330 0 1 {name=l36 lab=pg}
C {lab_pin.sym} 320 300 0 1 {name=l37 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MP3 l=2u w=4u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {L = 2 um: mirror accuracy at 10 uA} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l38 lab=vdd18}
C {lab_pin.sym} 580 300 0 0 {name=l39 lab=pg}
C {lab_pin.sym} 620 330 0 1 {name=l40 lab=vbg}
C {lab_pin.sym} 620 300 0 1 {name=l41 lab=vdd18}
C {sg13g2_pr/rppd.sym} 900 300 0 0 {name=R2 w=1u l=48.6u model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets the PTAT share of vref} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 270 0 1 {name=l42 lab=vbg}
C {lab_pin.sym} 900 330 0 1 {name=l43 lab=c3}
C {sg13g2_pr/npn13G2.sym} 1200 300 0 0 {name=Q3 model=npn13G2 spiceprefix=X Nx=1}
T {Nx = 1: VBE term of vref} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l44 lab=c3}
C {lab_pin.sym} 1180 300 0 0 {name=l45 lab=b3}
C {lab_pin.sym} 1220 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l47 lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 300 0 0 {name=R3 w=0.5u l=9.1u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {VBE multiplier, raises vref to 1.2 V} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 270 0 1 {name=l48 lab=c3}
C {lab_pin.sym} 1500 330 0 1 {name=l49 lab=b3}
C {sg13g2_pr/rhigh.sym} 1800 300 0 0 {name=R4 w=0.5u l=50.7u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {VBE multiplier, raises vref to 1.2 V} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 270 0 1 {name=l50 lab=b3}
C {lab_pin.sym} 1800 330 0 1 {name=l51 lab=vss}
C {sg13g2_pr/rhigh.sym} 2100 300 0 0 {name=R5 w=0.5u l=38.8u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tap at 0.508 of vbg centres 0.6 V over the corners} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 270 0 1 {name=l52 lab=vbg}
C {lab_pin.sym} 2100 330 0 1 {name=l53 lab=tap}
C {sg13g2_pr/rhigh.sym} 0 600 0 0 {name=R11 w=0.5u l=40u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {halves vref for the V-to-I and buffers} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 570 0 1 {name=l54 lab=tap}
C {lab_pin.sym} 0 630 0 1 {name=l55 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 300 600 0 0 {name=C1 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF: quiets the buffer inputs, settles in 0.1 us} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 570 0 1 {name=l56 lab=tap}
C {lab_pin.sym} 300 630 0 1 {name=l57 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 600 0 0 {name=R7 w=0.5u l=160u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {470 kOhm with 5 pF: 68 kHz corner} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 570 0 1 {name=l58 lab=vbg}
C {lab_pin.sym} 600 630 0 1 {name=l59 lab=vref}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C2 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF: filter capacitor} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 570 0 1 {name=l60 lab=vref}
C {lab_pin.sym} 900 630 0 1 {name=l61 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {own well at vbg keeps the gate within 1.2 V} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l62 lab=vbg}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=fsb}
C {lab_pin.sym} 1220 630 0 1 {name=l64 lab=vref}
C {lab_pin.sym} 1220 600 0 1 {name=l65 lab=vbg}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MF2 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv: level shift from 1.2 V logic} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l66 lab=fsb}
C {lab_pin.sym} 1480 600 0 0 {name=l67 lab=fast_start}
C {lab_pin.sym} 1520 630 0 1 {name=l68 lab=vss}
C {lab_pin.sym} 1520 600 0 1 {name=l69 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 600 0 0 {name=MF3 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {weak pull-up, about 1 uA} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l70 lab=vdd18}
C {lab_pin.sym} 1780 600 0 0 {name=l71 lab=pgx}
C {lab_pin.sym} 1820 630 0 1 {name=l72 lab=fsb}
C {lab_pin.sym} 1820 600 0 1 {name=l73 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MA0 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA tail} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l74 lab=vdd18}
C {lab_pin.sym} 2080 600 0 0 {name=l75 lab=pg}
C {lab_pin.sym} 2120 630 0 1 {name=l76 lab=tail}
C {lab_pin.sym} 2120 600 0 1 {name=l77 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MA1 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: gm for a small offset} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l78 lab=tail}
C {lab_pin.sym} -20 900 0 0 {name=l79 lab=x}
C {lab_pin.sym} 20 930 0 1 {name=l80 lab=nd}
C {lab_pin.sym} 20 900 0 1 {name=l81 lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 900 0 0 {name=MA2 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: gm for a small offset} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l82 lab=tail}
C {lab_pin.sym} 280 900 0 0 {name=l83 lab=tap}
C {lab_pin.sym} 320 930 0 1 {name=l84 lab=pgx}
C {lab_pin.sym} 320 900 0 1 {name=l85 lab=tail}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=MA3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 4 um: load matching with pgx high} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l86 lab=nd}
C {lab_pin.sym} 580 900 0 0 {name=l87 lab=nd}
C {lab_pin.sym} 620 930 0 1 {name=l88 lab=vss}
C {lab_pin.sym} 620 900 0 1 {name=l89 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 900 0 0 {name=MA4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 4 um: load matching with pgx high} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l90 lab=pgx}
C {lab_pin.sym} 880 900 0 0 {name=l91 lab=nd}
C {lab_pin.sym} 920 930 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 920 900 0 1 {name=l93 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 900 0 0 {name=C3 model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
T {2 pF: loop compensation} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 1 {name=l94 lab=pgx}
C {lab_pin.sym} 1200 930 0 1 {name=l95 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 900 0 0 {name=ME2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: stays off at en = 1.2 V} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l96 lab=vdd18}
C {lab_pin.sym} 1480 900 0 0 {name=l97 lab=en}
C {lab_pin.sym} 1520 930 0 1 {name=l98 lab=pgx}
C {lab_pin.sym} 1520 900 0 1 {name=l99 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 900 0 0 {name=MX l=1u w=10u ng=1 m=2 model=sg13_hv_pmos spiceprefix=X}
T {20 uA into R8} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 1 {name=l100 lab=vdd18}
C {lab_pin.sym} 1780 900 0 0 {name=l101 lab=pgx}
C {lab_pin.sym} 1820 930 0 1 {name=l102 lab=x}
C {lab_pin.sym} 1820 900 0 1 {name=l103 lab=vdd18}
C {sg13g2_pr/rppd.sym} 2100 900 0 0 {name=R8 w=1u l=115u model=rppd body=vss spiceprefix=X b=0 m=1}
T {30 kOhm: 20 uA from 0.6 V} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 870 0 1 {name=l104 lab=x}
C {lab_pin.sym} 2100 930 0 1 {name=l105 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1200 0 0 {name=MB1 l=1u w=10.22u ng=1 m=5 model=sg13_hv_pmos spiceprefix=X}
T {ib_ring, 50 uA: five units, W trimmed so the ring's tails match the 10 uA design at typical} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l106 lab=vdd18}
C {lab_pin.sym} -20 1200 0 0 {name=l107 lab=pgx}
C {lab_pin.sym} 20 1230 0 1 {name=l108 lab=nr}
C {lab_pin.sym} 20 1200 0 1 {name=l109 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=MB2 l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 6 um, matches MB4} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l110 lab=nm}
C {lab_pin.sym} 280 1200 0 0 {name=l111 lab=nr}
C {lab_pin.sym} 320 1230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 320 1200 0 1 {name=l113 lab=vss}
C {sg13g2_pr/rhigh.sym} 600 1200 0 0 {name=R9 w=0.5u l=160u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {470 kOhm with 5 pF: 68 kHz corner} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1170 0 1 {name=l114 lab=nr}
C {lab_pin.sym} 600 1230 0 1 {name=l115 lab=nrf}
C {sg13g2_pr/cap_cmim.sym} 900 1200 0 0 {name=C4 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF: filter capacitor} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1170 0 1 {name=l116 lab=nrf}
C {lab_pin.sym} 900 1230 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MB3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 2 um: nrf tracks nr during fast start} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l118 lab=nr}
C {lab_pin.sym} 1180 1200 0 0 {name=l119 lab=fsg}
C {lab_pin.sym} 1220 1230 0 1 {name=l120 lab=nrf}
C {lab_pin.sym} 1220 1200 0 1 {name=l121 lab=vss}
C {sg13g2_pr/rhigh.sym} 1500 1200 0 0 {name=R12 w=0.5u l=100u model=rhigh body=vss spiceprefix=X b=0 m=1}
T {270 kOhm with 0.5 pF: 0.14 us gate edge} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1170 0 1 {name=l122 lab=fast_start}
C {lab_pin.sym} 1500 1230 0 1 {name=l123 lab=fsg}
C {sg13g2_pr/cap_cmim.sym} 1800 1200 0 0 {name=C9 model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF: slows the gate edge} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 1 {name=l124 lab=fsg}
C {lab_pin.sym} 1800 1230 0 1 {name=l125 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1200 0 0 {name=MB10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {own well: conducts where MB3 is weak, hot and slow} 2140 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l126 lab=nr}
C {lab_pin.sym} 2080 1200 0 0 {name=l127 lab=fsb}
C {lab_pin.sym} 2120 1230 0 1 {name=l128 lab=nrf}
C {lab_pin.sym} 2120 1200 0 1 {name=l129 lab=nr}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MB4 l=6u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 6 um: output resistance} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l130 lab=no}
C {lab_pin.sym} -20 1500 0 0 {name=l131 lab=nrf}
C {lab_pin.sym} 20 1530 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l133 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 1500 0 0 {name=MB5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA unit} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l134 lab=vdd18}
C {lab_pin.sym} 280 1500 0 0 {name=l135 lab=pgx}
C {lab_pin.sym} 320 1530 0 1 {name=l136 lab=nl}
C {lab_pin.sym} 320 1500 0 1 {name=l137 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1500 0 0 {name=MB6 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 6 um: matches MB7 at a higher drain} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l138 lab=nl}
C {lab_pin.sym} 580 1500 0 0 {name=l139 lab=nl}
C {lab_pin.sym} 620 1530 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 620 1500 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1500 0 0 {name=MB7 l=6u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 6 um: output resistance} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 1 {name=l142 lab=ib_ldo}
C {lab_pin.sym} 880 1500 0 0 {name=l143 lab=nl}
C {lab_pin.sym} 920 1530 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 920 1500 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1500 0 0 {name=MB8 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA unit} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l146 lab=vdd18}
C {lab_pin.sym} 1180 1500 0 0 {name=l147 lab=pgx}
C {lab_pin.sym} 1220 1530 0 1 {name=l148 lab=nn}
C {lab_pin.sym} 1220 1500 0 1 {name=l149 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=MB9 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {reference for the buffer sinks} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 1 {name=l150 lab=nn}
C {lab_pin.sym} 1480 1500 0 0 {name=l151 lab=nn}
C {lab_pin.sym} 1520 1530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 1520 1500 0 1 {name=l153 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1500 0 0 {name=MV1 l=1u w=10u ng=1 m=10 model=sg13_hv_pmos spiceprefix=X}
T {100 uA, one unit tail} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 1 {name=l154 lab=vdd18}
C {lab_pin.sym} 1780 1500 0 0 {name=l155 lab=pgx}
C {lab_pin.sym} 1820 1530 0 1 {name=l156 lab=crep}
C {lab_pin.sym} 1820 1500 0 1 {name=l157 lab=vdd18}
C {sg13g2_pr/npn13G2.sym} 2100 1500 0 0 {name=Q4 model=npn13G2 spiceprefix=X Nx=1}
T {replica of the unit tail} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1470 0 1 {name=l158 lab=crep}
C {lab_pin.sym} 2080 1500 0 0 {name=l159 lab=vbcml}
C {lab_pin.sym} 2120 1530 0 1 {name=l160 lab=erep}
C {lab_pin.sym} 2120 1500 0 1 {name=l161 lab=vss}
C {sg13g2_pr/rppd.sym} 0 1800 0 0 {name=R10 w=1u l=7u model=rppd body=vss spiceprefix=X b=0 m=1}
T {replica of the unit tail} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 1770 0 1 {name=l162 lab=erep}
C {lab_pin.sym} 0 1830 0 1 {name=l163 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1800 0 0 {name=MV2 l=0.26u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {follower carries the tail base currents} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1770 0 1 {name=l164 lab=dv2}
C {lab_pin.sym} 280 1800 0 0 {name=l165 lab=crep}
C {lab_pin.sym} 320 1830 0 1 {name=l166 lab=vbcml}
C {lab_pin.sym} 320 1800 0 1 {name=l167 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1800 0 0 {name=MV3 l=1u w=2u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
T {40 uA keeps the follower fast} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1770 0 1 {name=l168 lab=vbcml}
C {lab_pin.sym} 580 1800 0 0 {name=l169 lab=nn}
C {lab_pin.sym} 620 1830 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 620 1800 0 1 {name=l171 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 900 1800 0 0 {name=C5 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
T {5 pF: dominant pole of the replica loop} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 1 {name=l172 lab=crep}
C {lab_pin.sym} 900 1830 0 1 {name=l173 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 1800 0 0 {name=C6 model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
T {1 pF: local decoupling} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 1 {name=l174 lab=vbcml}
C {lab_pin.sym} 1200 1830 0 1 {name=l175 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1800 0 0 {name=MO0 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {1 uA tail: low gm keeps the servo slow} 1540 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1770 0 1 {name=l176 lab=vdd18}
C {lab_pin.sym} 1480 1800 0 0 {name=l177 lab=pgx}
C {lab_pin.sym} 1520 1830 0 1 {name=l178 lab=ot}
C {lab_pin.sym} 1520 1800 0 1 {name=l179 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1800 0 0 {name=MO1 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: gm for a small offset} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1770 0 1 {name=l180 lab=ot}
C {lab_pin.sym} 1780 1800 0 0 {name=l181 lab=vpreset}
C {lab_pin.sym} 1820 1830 0 1 {name=l182 lab=din}
C {lab_pin.sym} 1820 1800 0 1 {name=l183 lab=ot}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1800 0 0 {name=MO2 l=2u w=20u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: gm for a small offset} 2140 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1770 0 1 {name=l184 lab=ot}
C {lab_pin.sym} 2080 1800 0 0 {name=l185 lab=tap}
C {lab_pin.sym} 2120 1830 0 1 {name=l186 lab=od}
C {lab_pin.sym} 2120 1800 0 1 {name=l187 lab=ot}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=MO3 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 4 um: load matching near din} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2070 0 1 {name=l188 lab=od}
C {lab_pin.sym} -20 2100 0 0 {name=l189 lab=od}
C {lab_pin.sym} 20 2130 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 20 2100 0 1 {name=l191 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2100 0 0 {name=MO4 l=4u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L = 4 um: load matching near din} 340 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2070 0 1 {name=l192 lab=din}
C {lab_pin.sym} 280 2100 0 0 {name=l193 lab=od}
C {lab_pin.sym} 320 2130 0 1 {name=l194 lab=vss}
C {lab_pin.sym} 320 2100 0 1 {name=l195 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 2100 0 0 {name=C8 model=cap_cmim w=63u l=63u m=1 spiceprefix=X}
T {6 pF: servo near 0.2 MHz ignores the preset kicks} 640 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2070 0 1 {name=l196 lab=din}
C {lab_pin.sym} 600 2130 0 1 {name=l197 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2100 0 0 {name=MO5 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA more tail during fast start} 940 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2070 0 1 {name=l198 lab=vdd18}
C {lab_pin.sym} 880 2100 0 0 {name=l199 lab=pgx}
C {lab_pin.sym} 920 2130 0 1 {name=l200 lab=ob}
C {lab_pin.sym} 920 2100 0 1 {name=l201 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 2100 0 0 {name=MO6 l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {hv: gate swings to 0 V} 1240 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2070 0 1 {name=l202 lab=ob}
C {lab_pin.sym} 1180 2100 0 0 {name=l203 lab=fsb}
C {lab_pin.sym} 1220 2130 0 1 {name=l204 lab=ot}
C {lab_pin.sym} 1220 2100 0 1 {name=l205 lab=vdd18}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 2100 0 0 {name=MDP1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA level shift} 1540 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2070 0 1 {name=l206 lab=vdd18}
C {lab_pin.sym} 1480 2100 0 0 {name=l207 lab=pgx}
C {lab_pin.sym} 1520 2130 0 1 {name=l208 lab=aP}
C {lab_pin.sym} 1520 2100 0 1 {name=l209 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 2100 0 0 {name=MDP2 l=0.26u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide: small shift, own well} 1840 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2070 0 1 {name=l210 lab=aP}
C {lab_pin.sym} 1780 2100 0 0 {name=l211 lab=din}
C {lab_pin.sym} 1820 2130 0 1 {name=l212 lab=vss}
C {lab_pin.sym} 1820 2100 0 1 {name=l213 lab=aP}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2100 0 0 {name=MDP3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the output quiescent current} 2140 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2070 0 1 {name=l214 lab=dp3}
C {lab_pin.sym} 2080 2100 0 0 {name=l215 lab=din}
C {lab_pin.sym} 2120 2130 0 1 {name=l216 lab=bP}
C {lab_pin.sym} 2120 2100 0 1 {name=l217 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MDP4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA level shift} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 1 {name=l218 lab=bP}
C {lab_pin.sym} -20 2400 0 0 {name=l219 lab=nn}
C {lab_pin.sym} 20 2430 0 1 {name=l220 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l221 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 2400 0 0 {name=MDP5 l=0.5u w=1u ng=1 m=36 model=sg13_lv_nmos spiceprefix=X}
T {class AB output, low impedance at 50 MHz} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 2370 0 1 {name=l222 lab=dp5}
C {lab_pin.sym} 280 2400 0 0 {name=l223 lab=aP}
C {lab_pin.sym} 320 2430 0 1 {name=l224 lab=vpreset}
C {lab_pin.sym} 320 2400 0 1 {name=l225 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2400 0 0 {name=MDP6 l=0.26u w=8u ng=1 m=36 model=sg13_lv_pmos spiceprefix=X}
T {class AB output, low impedance at 50 MHz, own well} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 2370 0 1 {name=l226 lab=vpreset}
C {lab_pin.sym} 580 2400 0 0 {name=l227 lab=bP}
C {lab_pin.sym} 620 2430 0 1 {name=l228 lab=vss}
C {lab_pin.sym} 620 2400 0 1 {name=l229 lab=vpreset}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 2400 0 0 {name=MDR1 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA level shift} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2370 0 1 {name=l230 lab=vdd18}
C {lab_pin.sym} 880 2400 0 0 {name=l231 lab=pgx}
C {lab_pin.sym} 920 2430 0 1 {name=l232 lab=aR}
C {lab_pin.sym} 920 2400 0 1 {name=l233 lab=vdd18}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MDR2 l=0.26u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide: small shift, own well} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l234 lab=aR}
C {lab_pin.sym} 1180 2400 0 0 {name=l235 lab=din}
C {lab_pin.sym} 1220 2430 0 1 {name=l236 lab=vss}
C {lab_pin.sym} 1220 2400 0 1 {name=l237 lab=aR}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2400 0 0 {name=MDR3 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sets the output quiescent current} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 1 {name=l238 lab=dr3}
C {lab_pin.sym} 1480 2400 0 0 {name=l239 lab=din}
C {lab_pin.sym} 1520 2430 0 1 {name=l240 lab=bR}
C {lab_pin.sym} 1520 2400 0 1 {name=l241 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MDR4 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA level shift} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2370 0 1 {name=l242 lab=bR}
C {lab_pin.sym} 1780 2400 0 0 {name=l243 lab=nn}
C {lab_pin.sym} 1820 2430 0 1 {name=l244 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l245 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2400 0 0 {name=MDR5 l=0.5u w=1u ng=1 m=3 model=sg13_lv_nmos spiceprefix=X}
T {class AB output} 2140 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 2370 0 1 {name=l246 lab=dr5}
C {lab_pin.sym} 2080 2400 0 0 {name=l247 lab=aR}
C {lab_pin.sym} 2120 2430 0 1 {name=l248 lab=vrefp}
C {lab_pin.sym} 2120 2400 0 1 {name=l249 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MDR6 l=0.26u w=8u ng=1 m=3 model=sg13_lv_pmos spiceprefix=X}
T {class AB output, own well} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2670 0 1 {name=l250 lab=vrefp}
C {lab_pin.sym} -20 2700 0 0 {name=l251 lab=bR}
C {lab_pin.sym} 20 2730 0 1 {name=l252 lab=vss}
C {lab_pin.sym} 20 2700 0 1 {name=l253 lab=vrefp}
C {sg13g2_pr/cap_cmim.sym} 300 2700 0 0 {name=C7 model=cap_cmim w=58u l=58u m=4 spiceprefix=X}
T {20 pF: absorbs the pump return pulses} 340 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2670 0 1 {name=l254 lab=vrefp}
C {lab_pin.sym} 300 2730 0 1 {name=l255 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2670 0 1 {name=l256 lab=pg}
C {lab_pin.sym} 600 2730 0 1 {name=l257 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2700 0 0 {name=CW2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 2670 0 1 {name=l258 lab=vb}
C {lab_pin.sym} 900 2730 0 1 {name=l259 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 2700 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 2670 0 1 {name=l260 lab=vbg}
C {lab_pin.sym} 1200 2730 0 1 {name=l261 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 2700 0 0 {name=CW4 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 2670 0 1 {name=l262 lab=vref}
C {lab_pin.sym} 1500 2730 0 1 {name=l263 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 2700 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 2670 0 1 {name=l264 lab=tap}
C {lab_pin.sym} 1800 2730 0 1 {name=l265 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 2700 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 2670 0 1 {name=l266 lab=din}
C {lab_pin.sym} 2100 2730 0 1 {name=l267 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3000 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 2970 0 1 {name=l268 lab=pgx}
C {lab_pin.sym} 0 3030 0 1 {name=l269 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3000 0 0 {name=CW8 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 2970 0 1 {name=l270 lab=x}
C {lab_pin.sym} 300 3030 0 1 {name=l271 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3000 0 0 {name=CW9 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 2970 0 1 {name=l272 lab=crep}
C {lab_pin.sym} 600 3030 0 1 {name=l273 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 3000 0 0 {name=CW10 model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 900 2970 0 1 {name=l274 lab=vbcml}
C {lab_pin.sym} 900 3030 0 1 {name=l275 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3000 0 0 {name=CW11 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1200 2970 0 1 {name=l276 lab=vrefp}
C {lab_pin.sym} 1200 3030 0 1 {name=l277 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 3000 0 0 {name=CW12 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1500 2970 0 1 {name=l278 lab=vpreset}
C {lab_pin.sym} 1500 3030 0 1 {name=l279 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 3000 0 0 {name=CW13 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1800 2970 0 1 {name=l280 lab=ib_ring}
C {lab_pin.sym} 1800 3030 0 1 {name=l281 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 3000 0 0 {name=CW14 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2100 2970 0 1 {name=l282 lab=ib_ldo}
C {lab_pin.sym} 2100 3030 0 1 {name=l283 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 3300 0 0 {name=CW15 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 3270 0 1 {name=l284 lab=nr}
C {lab_pin.sym} 0 3330 0 1 {name=l285 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 3300 0 0 {name=CW16 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 300 3270 0 1 {name=l286 lab=nrf}
C {lab_pin.sym} 300 3330 0 1 {name=l287 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3300 0 0 {name=CW17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 3270 0 1 {name=l288 lab=fsg}
C {lab_pin.sym} 600 3330 0 1 {name=l289 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3600 0 0 {name=MB13 l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
T {10 uA unit for the cascode bias} 40 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3570 0 1 {name=l300 lab=vdd18}
C {lab_pin.sym} -20 3600 0 0 {name=l301 lab=pgx}
C {lab_pin.sym} 20 3630 0 1 {name=l302 lab=ncg}
C {lab_pin.sym} 20 3600 0 1 {name=l303 lab=vdd18}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 3600 0 0 {name=MB12 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1/20 of the cascodes' W/L per uA: about 0.2 V across MB2 and MB4} 340 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3570 0 1 {name=l304 lab=ncg}
C {lab_pin.sym} 280 3600 0 0 {name=l305 lab=ncg}
C {lab_pin.sym} 320 3630 0 1 {name=l306 lab=vss}
C {lab_pin.sym} 320 3600 0 1 {name=l307 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 3600 0 0 {name=MB14 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MB11, so MB2 and MB4 see the same drain} 640 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3570 0 1 {name=l308 lab=nr}
C {lab_pin.sym} 580 3600 0 0 {name=l309 lab=ncg}
C {lab_pin.sym} 620 3630 0 1 {name=l310 lab=nm}
C {lab_pin.sym} 620 3600 0 1 {name=l311 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3600 0 0 {name=MB11 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: ib_ring must not follow the pin, which rides on vring} 940 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 3570 0 1 {name=l312 lab=ib_ring}
C {lab_pin.sym} 880 3600 0 0 {name=l313 lab=ncg}
C {lab_pin.sym} 920 3630 0 1 {name=l314 lab=no}
C {lab_pin.sym} 920 3600 0 1 {name=l315 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1200 3600 0 0 {name=CB model=cap_cmim w=18u l=18u m=1 spiceprefix=X}
T {0.5 pF, 324 um2: quiets the cascode gates} 1240 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 3570 0 1 {name=l316 lab=ncg}
C {lab_pin.sym} 1200 3630 0 1 {name=l317 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 3600 0 0 {name=MKP3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode: MDP3's drain stays near 1 V, inside the lv limit} 1540 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 3570 0 1 {name=l318 lab=vdd18}
C {lab_pin.sym} 1480 3600 0 0 {name=l319 lab=vdd18}
C {lab_pin.sym} 1520 3630 0 1 {name=l320 lab=dp3}
C {lab_pin.sym} 1520 3600 0 1 {name=l321 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3600 0 0 {name=MKR3 l=0.45u w=3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {matches MKP3} 1840 3540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 3570 0 1 {name=l322 lab=vdd18}
C {lab_pin.sym} 1780 3600 0 0 {name=l323 lab=vdd18}
C {lab_pin.sym} 1820 3630 0 1 {name=l324 lab=dr3}
C {lab_pin.sym} 1820 3600 0 1 {name=l325 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3900 0 0 {name=MKP5 l=0.45u w=10u ng=1 m=8 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode, wide enough for the preset current into Ci} 40 3840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3870 0 1 {name=l326 lab=vdd18}
C {lab_pin.sym} -20 3900 0 0 {name=l327 lab=vdd18}
C {lab_pin.sym} 20 3930 0 1 {name=l328 lab=dp5}
C {lab_pin.sym} 20 3900 0 1 {name=l329 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 3900 0 0 {name=MKR5 l=0.45u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode} 340 3840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 3870 0 1 {name=l330 lab=vdd18}
C {lab_pin.sym} 280 3900 0 0 {name=l331 lab=vdd18}
C {lab_pin.sym} 320 3930 0 1 {name=l332 lab=dr5}
C {lab_pin.sym} 320 3900 0 1 {name=l333 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 3900 0 0 {name=MKV2 l=0.45u w=10u ng=1 m=40 model=sg13_hv_nmos spiceprefix=X}
T {hv cascode, very wide: near-threshold VGS keeps MV2 out of triode, so crep stays below vdd18} 640 3840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 3870 0 1 {name=l334 lab=vdd18}
C {lab_pin.sym} 580 3900 0 0 {name=l335 lab=vdd18}
C {lab_pin.sym} 620 3930 0 1 {name=l336 lab=dv2}
C {lab_pin.sym} 620 3900 0 1 {name=l337 lab=vss}
