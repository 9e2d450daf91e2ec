v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vring}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vdd12}
C {iopin.sym} -400 -360 0 0 {name=p1002 lab=vss}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=en}
C {ipin.sym} -400 -160 0 0 {name=p1012 lab=fast_start}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=vp}
C {ipin.sym} -400 -300 0 0 {name=p1005 lab=vrefp}
C {ipin.sym} -400 -280 0 0 {name=p1006 lab=vi}
C {iopin.sym} -400 -260 0 0 {name=p1007 lab=ib_ring}
C {opin.sym} -400 -240 0 0 {name=p1008 lab=itail_i}
C {opin.sym} -400 -220 0 0 {name=p1009 lab=itail_p}
C {iopin.sym} -400 -200 0 0 {name=p1010 lab=ip_bias}
C {iopin.sym} -400 -180 0 0 {name=p1011 lab=ii_bias}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: leaks little with en at vdd12} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vring}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=en_n}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MEN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overpowers MEN1} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l4 lab=en_n}
C {lab_pin.sym} 280 0 0 0 {name=l5 lab=en}
C {lab_pin.sym} 320 30 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=MEN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {logic} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 1 {name=l8 lab=vring}
C {lab_pin.sym} 580 0 0 0 {name=l9 lab=en_n}
C {lab_pin.sym} 620 30 0 1 {name=l10 lab=en_r}
C {lab_pin.sym} 620 0 0 1 {name=l11 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MEN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {logic} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l12 lab=en_r}
C {lab_pin.sym} 880 0 0 0 {name=l13 lab=en_n}
C {lab_pin.sym} 920 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MPB l=2u w=40u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
T {50 uA, five units of 8u/2u} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l16 lab=sb}
C {lab_pin.sym} 1180 0 0 0 {name=l17 lab=ib_ring}
C {lab_pin.sym} 1220 30 0 1 {name=l18 lab=ib_ring}
C {lab_pin.sym} 1220 0 0 1 {name=l19 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 0 0 {name=MPS l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {gate line switch} 1540 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 1 {name=l20 lab=ib_ring}
C {lab_pin.sym} 1480 0 0 0 {name=l21 lab=en_n}
C {lab_pin.sym} 1520 30 0 1 {name=l22 lab=vbc}
C {lab_pin.sym} 1520 0 0 1 {name=l23 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 0 0 0 {name=MPU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the sources off} 1840 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 1 {name=l24 lab=vring}
C {lab_pin.sym} 1780 0 0 0 {name=l25 lab=en_r}
C {lab_pin.sym} 1820 30 0 1 {name=l26 lab=vbc}
C {lab_pin.sym} 1820 0 0 1 {name=l27 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=MPC l=2u w=126u ng=14 m=1 model=sg13_lv_pmos spiceprefix=X}
T {centre current, 157 uA: 3.15 times MPB} 2140 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 1 {name=l28 lab=sc}
C {lab_pin.sym} 2080 0 0 0 {name=l29 lab=vbcf}
C {lab_pin.sym} 2120 30 0 1 {name=l30 lab=nc}
C {lab_pin.sym} 2120 0 0 1 {name=l31 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MKC l=0.5u w=63u ng=13 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode: holds Kvdd down} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l32 lab=nc}
C {lab_pin.sym} -20 300 0 0 {name=l33 lab=vcas}
C {lab_pin.sym} 20 330 0 1 {name=l34 lab=itail_i}
C {lab_pin.sym} 20 300 0 1 {name=l35 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=MCB l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion, about 0.45 V} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l36 lab=vring}
C {lab_pin.sym} 280 300 0 0 {name=l37 lab=vcb}
C {lab_pin.sym} 320 330 0 1 {name=l38 lab=vcb}
C {lab_pin.sym} 320 300 0 1 {name=l39 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=MCB2 l=1u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MCB, own well} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l40 lab=vcb}
C {lab_pin.sym} 580 300 0 0 {name=l41 lab=vcas}
C {lab_pin.sym} 620 330 0 1 {name=l42 lab=vcas}
C {lab_pin.sym} 620 300 0 1 {name=l43 lab=vcb}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 300 0 0 {name=MNCB l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {40 uA: vcas slews 1.4 pF in 30 ns} 940 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 1 {name=l44 lab=vcas}
C {lab_pin.sym} 880 300 0 0 {name=l45 lab=vbs}
C {lab_pin.sym} 920 330 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 920 300 0 1 {name=l47 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPS2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {no cascode, so vcas starts alone; no source resistor, so half the W/L of a unit} 1240 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 1 {name=l48 lab=vring}
C {lab_pin.sym} 1180 300 0 0 {name=l49 lab=vbcf}
C {lab_pin.sym} 1220 330 0 1 {name=l50 lab=vbs}
C {lab_pin.sym} 1220 300 0 1 {name=l51 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 300 0 0 {name=MNS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {unit of MNCB} 1540 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 1 {name=l52 lab=vbs}
C {lab_pin.sym} 1480 300 0 0 {name=l53 lab=vbs}
C {lab_pin.sym} 1520 330 0 1 {name=l54 lab=vss}
C {lab_pin.sym} 1520 300 0 1 {name=l55 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 300 0 0 {name=MPN l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {10 uA to the nMOS bias, one unit} 1840 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 1 {name=l56 lab=sn}
C {lab_pin.sym} 1780 300 0 0 {name=l57 lab=vbcf}
C {lab_pin.sym} 1820 330 0 1 {name=l58 lab=nn}
C {lab_pin.sym} 1820 300 0 1 {name=l59 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 300 0 0 {name=MKN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode: tails must not follow vring} 2140 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 270 0 1 {name=l60 lab=nn}
C {lab_pin.sym} 2080 300 0 0 {name=l61 lab=vcas}
C {lab_pin.sym} 2120 330 0 1 {name=l62 lab=vbn}
C {lab_pin.sym} 2120 300 0 1 {name=l63 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MNB l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {low overdrive at 10 uA} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 1 {name=l64 lab=vbn}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=vbn}
C {lab_pin.sym} 20 630 0 1 {name=l66 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l67 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MNX l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {turns the tails off} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 1 {name=l68 lab=vbnf}
C {lab_pin.sym} 280 600 0 0 {name=l69 lab=en_n}
C {lab_pin.sym} 320 630 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l71 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 600 0 0 {name=MFV l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: small V_SG} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 1 {name=l72 lab=svi}
C {lab_pin.sym} 580 600 0 0 {name=l73 lab=vi}
C {lab_pin.sym} 620 630 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 620 600 0 1 {name=l75 lab=svi}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 600 0 0 {name=MFBV l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {30 uA: svi pole near 1 GHz; no source resistor, because svi comes within 0.14 V of vring at vi = 0.9 V} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 1 {name=l76 lab=vring}
C {lab_pin.sym} 880 600 0 0 {name=l77 lab=vbcf}
C {lab_pin.sym} 920 630 0 1 {name=l78 lab=svi}
C {lab_pin.sym} 920 600 0 1 {name=l79 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=MFR l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: small V_SG} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l80 lab=svr}
C {lab_pin.sym} 1180 600 0 0 {name=l81 lab=vrefp}
C {lab_pin.sym} 1220 630 0 1 {name=l82 lab=vss}
C {lab_pin.sym} 1220 600 0 1 {name=l83 lab=svr}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=MFBR l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MFBV} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l84 lab=vring}
C {lab_pin.sym} 1480 600 0 0 {name=l85 lab=vbcf}
C {lab_pin.sym} 1520 630 0 1 {name=l86 lab=svr}
C {lab_pin.sym} 1520 600 0 1 {name=l87 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 600 0 0 {name=MFP l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
T {weak inversion: small V_SG} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l88 lab=svp}
C {lab_pin.sym} 1780 600 0 0 {name=l89 lab=vp}
C {lab_pin.sym} 1820 630 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 1820 600 0 1 {name=l91 lab=svp}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 600 0 0 {name=MFBP l=4u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MFBV} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l92 lab=vring}
C {lab_pin.sym} 2080 600 0 0 {name=l93 lab=vbcf}
C {lab_pin.sym} 2120 630 0 1 {name=l94 lab=svp}
C {lab_pin.sym} 2120 600 0 1 {name=l95 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MGI1 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {long: di1 follows vring} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 1 {name=l96 lab=di1}
C {lab_pin.sym} -20 900 0 0 {name=l97 lab=svi}
C {lab_pin.sym} 20 930 0 1 {name=l98 lab=si1}
C {lab_pin.sym} 20 900 0 1 {name=l99 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 900 0 0 {name=MGI2 l=1u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MGI1} 340 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 1 {name=l100 lab=di2}
C {lab_pin.sym} 280 900 0 0 {name=l101 lab=svr}
C {lab_pin.sym} 320 930 0 1 {name=l102 lab=si2}
C {lab_pin.sym} 320 900 0 1 {name=l103 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MPI2 l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the drain of MGI1} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l104 lab=vring}
C {lab_pin.sym} 580 900 0 0 {name=l105 lab=di2}
C {lab_pin.sym} 620 930 0 1 {name=l106 lab=di2}
C {lab_pin.sym} 620 900 0 1 {name=l107 lab=vring}
C {sg13g2_pr/rppd.sym} 900 900 0 0 {name=RGI w=1e-6 l=46.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {sets Gi with MPIO} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 870 0 1 {name=l108 lab=si1}
C {lab_pin.sym} 900 930 0 1 {name=l109 lab=si2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=MTI1 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {30 uA} 1240 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 870 0 1 {name=l110 lab=si1}
C {lab_pin.sym} 1180 900 0 0 {name=l111 lab=vbnf}
C {lab_pin.sym} 1220 930 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1220 900 0 1 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 900 0 0 {name=MTI2 l=2u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MTI1} 1540 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 870 0 1 {name=l114 lab=si2}
C {lab_pin.sym} 1480 900 0 0 {name=l115 lab=vbnf}
C {lab_pin.sym} 1520 930 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 1520 900 0 1 {name=l117 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 900 0 0 {name=MPI l=1u w=48u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
T {low V_SG: MGI1 headroom at vi = 0.9 V} 1840 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 870 0 1 {name=l118 lab=vring}
C {lab_pin.sym} 1780 900 0 0 {name=l119 lab=di1}
C {lab_pin.sym} 1820 930 0 1 {name=l120 lab=di1}
C {lab_pin.sym} 1820 900 0 1 {name=l121 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 900 0 0 {name=MPUI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the mirror off} 2140 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 1 {name=l122 lab=vring}
C {lab_pin.sym} 2080 900 0 0 {name=l123 lab=en_r}
C {lab_pin.sym} 2120 930 0 1 {name=l124 lab=di1}
C {lab_pin.sym} 2120 900 0 1 {name=l125 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1200 0 0 {name=MPIO l=1u w=192u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:4} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l126 lab=vring}
C {lab_pin.sym} -20 1200 0 0 {name=l127 lab=di1}
C {lab_pin.sym} 20 1230 0 1 {name=l128 lab=ni}
C {lab_pin.sym} 20 1200 0 1 {name=l129 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1200 0 0 {name=MKI l=0.5u w=192u ng=39 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l130 lab=ni}
C {lab_pin.sym} 280 1200 0 0 {name=l131 lab=vcas}
C {lab_pin.sym} 320 1230 0 1 {name=l132 lab=itail_i}
C {lab_pin.sym} 320 1200 0 1 {name=l133 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=MPIC l=1u w=4.62u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy at 1/37.5 of itail_i} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 1 {name=l134 lab=vring}
C {lab_pin.sym} 580 1200 0 0 {name=l135 lab=di1}
C {lab_pin.sym} 620 1230 0 1 {name=l136 lab=icopy}
C {lab_pin.sym} 620 1200 0 1 {name=l137 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1200 0 0 {name=MGP1 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {wide, near weak inversion: RGP takes 54 to 65 % of vp - vrefp over the corners, against 22 to 31 % at 20 um with 0.9 kOhm} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l138 lab=dp1}
C {lab_pin.sym} 880 1200 0 0 {name=l139 lab=svp}
C {lab_pin.sym} 920 1230 0 1 {name=l140 lab=sp1}
C {lab_pin.sym} 920 1200 0 1 {name=l141 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=MGP2 l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MGP1} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l142 lab=dp2}
C {lab_pin.sym} 1180 1200 0 0 {name=l143 lab=svr}
C {lab_pin.sym} 1220 1230 0 1 {name=l144 lab=sp2}
C {lab_pin.sym} 1220 1200 0 1 {name=l145 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=MPP2 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the drain of MGP1} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 1 {name=l146 lab=vring}
C {lab_pin.sym} 1480 1200 0 0 {name=l147 lab=dp2}
C {lab_pin.sym} 1520 1230 0 1 {name=l148 lab=dp2}
C {lab_pin.sym} 1520 1200 0 1 {name=l149 lab=vring}
C {sg13g2_pr/rppd.sym} 1800 1200 0 0 {name=RGP w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {3.6 kOhm, 0.2 V at the tail current: sets Gp with MPPO, same type as Rp, so Gp Rp moves less over corners} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1170 0 1 {name=l150 lab=sp1}
C {lab_pin.sym} 1800 1230 0 1 {name=l151 lab=sp2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1200 0 0 {name=MTP1 l=2u w=19.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {50 uA} 2140 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1170 0 1 {name=l152 lab=sp1}
C {lab_pin.sym} 2080 1200 0 0 {name=l153 lab=vbnf}
C {lab_pin.sym} 2120 1230 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 2120 1200 0 1 {name=l155 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=MTP2 l=2u w=19.5u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MTP1} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l156 lab=sp2}
C {lab_pin.sym} -20 1500 0 0 {name=l157 lab=vbnf}
C {lab_pin.sym} 20 1530 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l159 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1500 0 0 {name=MPP l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {short: dp1 pole near 500 MHz} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l160 lab=vring}
C {lab_pin.sym} 280 1500 0 0 {name=l161 lab=dp1}
C {lab_pin.sym} 320 1530 0 1 {name=l162 lab=dp1}
C {lab_pin.sym} 320 1500 0 1 {name=l163 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=MPUP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the mirror off} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l164 lab=vring}
C {lab_pin.sym} 580 1500 0 0 {name=l165 lab=en_r}
C {lab_pin.sym} 620 1530 0 1 {name=l166 lab=dp1}
C {lab_pin.sym} 620 1500 0 1 {name=l167 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1500 0 0 {name=MPPO l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1:2} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1470 0 1 {name=l168 lab=vring}
C {lab_pin.sym} 880 1500 0 0 {name=l169 lab=dp1}
C {lab_pin.sym} 920 1530 0 1 {name=l170 lab=np}
C {lab_pin.sym} 920 1500 0 1 {name=l171 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1500 0 0 {name=MKP l=0.5u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cascode} 1240 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1470 0 1 {name=l172 lab=np}
C {lab_pin.sym} 1180 1500 0 0 {name=l173 lab=vcas}
C {lab_pin.sym} 1220 1530 0 1 {name=l174 lab=itail_p}
C {lab_pin.sym} 1220 1500 0 1 {name=l175 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1500 0 0 {name=MPCC l=2u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {centre and DC of itail_p over 37.5} 1540 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1470 0 1 {name=l176 lab=scc}
C {lab_pin.sym} 1480 1500 0 0 {name=l177 lab=vbcf}
C {lab_pin.sym} 1520 1530 0 1 {name=l178 lab=icopy}
C {lab_pin.sym} 1520 1500 0 1 {name=l179 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1500 0 0 {name=MNC l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {10 uA at a 3 mA lock current} 1840 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1470 0 1 {name=l180 lab=icopy}
C {lab_pin.sym} 1780 1500 0 0 {name=l181 lab=icopy}
C {lab_pin.sym} 1820 1530 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 1820 1500 0 1 {name=l183 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1500 0 0 {name=MNII l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1:1} 2140 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 1470 0 1 {name=l184 lab=ii_bias}
C {lab_pin.sym} 2080 1500 0 0 {name=l185 lab=icopy}
C {lab_pin.sym} 2120 1530 0 1 {name=l186 lab=vss}
C {lab_pin.sym} 2120 1500 0 1 {name=l187 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1800 0 0 {name=MNIP l=1u w=8.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4.1 x MNII: Ip sets the loop gain, centred between 3.5 and 7 MHz} 40 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1770 0 1 {name=l188 lab=ip_bias}
C {lab_pin.sym} -20 1800 0 0 {name=l189 lab=icopy}
C {lab_pin.sym} 20 1830 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 20 1800 0 1 {name=l191 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=CWITAIL_I model=cparasitic C=20f spiceprefix=X}
T {wire} 340 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 1770 0 1 {name=l192 lab=itail_i}
C {lab_pin.sym} 300 1830 0 1 {name=l193 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=CWITAIL_P model=cparasitic C=20f spiceprefix=X}
T {wire} 640 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 1770 0 1 {name=l194 lab=itail_p}
C {lab_pin.sym} 600 1830 0 1 {name=l195 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=CWVBC model=cparasitic C=10f spiceprefix=X}
T {wire} 940 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1770 0 1 {name=l196 lab=vbc}
C {lab_pin.sym} 900 1830 0 1 {name=l197 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=CWDP1 model=cparasitic C=5f spiceprefix=X}
T {wire} 1240 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 1770 0 1 {name=l198 lab=dp1}
C {lab_pin.sym} 1200 1830 0 1 {name=l199 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=CWDI1 model=cparasitic C=5f spiceprefix=X}
T {wire} 1540 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 1770 0 1 {name=l200 lab=di1}
C {lab_pin.sym} 1500 1830 0 1 {name=l201 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=CWSVP model=cparasitic C=3f spiceprefix=X}
T {wire} 1840 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 1770 0 1 {name=l202 lab=svp}
C {lab_pin.sym} 1800 1830 0 1 {name=l203 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=CWSVR model=cparasitic C=5f spiceprefix=X}
T {wire} 2140 1740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2100 1770 0 1 {name=l204 lab=svr}
C {lab_pin.sym} 2100 1830 0 1 {name=l205 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=CWSVI model=cparasitic C=3f spiceprefix=X}
T {wire} 40 2040 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2070 0 1 {name=l206 lab=svi}
C {lab_pin.sym} 0 2130 0 1 {name=l207 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2400 0 0 {name=RB w=1e-6 l=7.42e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {2 kOhm, 0.1 V at 50 uA, 7 um2: every source resistor drops the same 0.1 V} 40 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2370 0 1 {name=l300 lab=vring}
C {lab_pin.sym} 0 2430 0 1 {name=l301 lab=sb}
C {sg13g2_pr/rhigh.sym} 300 2400 0 0 {name=RF1 w=0.5e-6 l=38.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {115 kOhm, 19 um2: 75 kHz with CF1 and the gates} 340 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2370 0 1 {name=l302 lab=vbc}
C {lab_pin.sym} 300 2430 0 1 {name=l303 lab=vbcf}
C {sg13g2_pr/cap_cmim.sym} 600 2400 0 0 {name=CF1 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
T {15 pF, 10000 um2, returned to vring so the mirrors' VSG holds under ripple} 640 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2370 0 1 {name=l304 lab=vbcf}
C {lab_pin.sym} 600 2430 0 1 {name=l305 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 2400 0 0 {name=MFB1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {shorts RF1 during fast_start} 940 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 2370 0 1 {name=l306 lab=vbc}
C {lab_pin.sym} 880 2400 0 0 {name=l307 lab=fs_n}
C {lab_pin.sym} 920 2430 0 1 {name=l308 lab=vbcf}
C {lab_pin.sym} 920 2400 0 1 {name=l309 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=MPUF l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {turns the filtered line off} 1240 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 2370 0 1 {name=l310 lab=vring}
C {lab_pin.sym} 1180 2400 0 0 {name=l311 lab=en_r}
C {lab_pin.sym} 1220 2430 0 1 {name=l312 lab=vbcf}
C {lab_pin.sym} 1220 2400 0 1 {name=l313 lab=vring}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 2400 0 0 {name=MFS1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long: leaks little with fast_start at vdd12} 1540 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 1 {name=l314 lab=vring}
C {lab_pin.sym} 1480 2400 0 0 {name=l315 lab=fast_start}
C {lab_pin.sym} 1520 2430 0 1 {name=l316 lab=fs_n}
C {lab_pin.sym} 1520 2400 0 1 {name=l317 lab=vring}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 2400 0 0 {name=MFS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {overpowers MFS1} 1840 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 2370 0 1 {name=l318 lab=fs_n}
C {lab_pin.sym} 1780 2400 0 0 {name=l319 lab=fast_start}
C {lab_pin.sym} 1820 2430 0 1 {name=l320 lab=vss}
C {lab_pin.sym} 1820 2400 0 1 {name=l321 lab=vss}
C {sg13g2_pr/rppd.sym} 0 2700 0 0 {name=RC w=2e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {635 Ohm, 9 um2} 40 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 2670 0 1 {name=l322 lab=vring}
C {lab_pin.sym} 0 2730 0 1 {name=l323 lab=sc}
C {sg13g2_pr/rppd.sym} 300 2700 0 0 {name=RN w=1e-6 l=38.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {10 kOhm, 38 um2} 340 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 2670 0 1 {name=l324 lab=vring}
C {lab_pin.sym} 300 2730 0 1 {name=l325 lab=sn}
C {sg13g2_pr/rppd.sym} 600 2700 0 0 {name=RCC w=1e-6 l=61.3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
T {16 kOhm, 61 um2} 640 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 2670 0 1 {name=l326 lab=vring}
C {lab_pin.sym} 600 2730 0 1 {name=l327 lab=scc}
C {sg13g2_pr/rhigh.sym} 900 2700 0 0 {name=RF2 w=0.5e-6 l=38.8e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {115 kOhm, 19 um2: 75 kHz with CF2} 940 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 2670 0 1 {name=l328 lab=vbn}
C {lab_pin.sym} 900 2730 0 1 {name=l329 lab=vbnf}
C {sg13g2_pr/cap_cmim.sym} 1200 2700 0 0 {name=CF2 model=cap_cmim w=100e-6 l=100e-6 m=1 spiceprefix=X}
T {15 pF, 10000 um2} 1240 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 2670 0 1 {name=l330 lab=vbnf}
C {lab_pin.sym} 1200 2730 0 1 {name=l331 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 2700 0 0 {name=MFB2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {shorts RF2 during fast_start} 1540 2640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2670 0 1 {name=l332 lab=vbn}
C {lab_pin.sym} 1480 2700 0 0 {name=l333 lab=fast_start}
C {lab_pin.sym} 1520 2730 0 1 {name=l334 lab=vbnf}
C {lab_pin.sym} 1520 2700 0 1 {name=l335 lab=vss}
