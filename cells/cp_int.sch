v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1000 lab=vdd12}
C {iopin.sym} -400 -380 0 0 {name=p1001 lab=vss}
C {ipin.sym} -400 -360 0 0 {name=p1002 lab=en}
C {ipin.sym} -400 -340 0 0 {name=p1003 lab=preset}
C {ipin.sym} -400 -320 0 0 {name=p1004 lab=up}
C {ipin.sym} -400 -300 0 0 {name=p1005 lab=dn}
C {iopin.sym} -400 -280 0 0 {name=p1006 lab=ii_bias}
C {iopin.sym} -400 -260 0 0 {name=p1007 lab=vpreset}
C {iopin.sym} -400 -240 0 0 {name=p1008 lab=vi}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 48 um, L = 3 um: 0.14 V overdrive at 10 uA, flat over Vout} 40 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 1 {name=l0 lab=vdd12}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ii_bias}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ii_bias}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=3u w=47u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 47 um, 2 % under M1: cancels the DN excess from the drain offset of M22} 340 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 1 {name=l8 lab=vdd12}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=ii_bias}
C {lab_pin.sym} 320 30 0 1 {name=l10 lab=vcas}
C {lab_pin.sym} 320 0 0 1 {name=l11 lab=vdd12}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R1 w=1u l=67u model=rppd body=vss spiceprefix=X b=0 m=1}
T {l = 67 um: 0.2 V above nbias, so M4 and M5 sit at 0.15 to 0.2 V} 640 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -30 0 1 {name=l128 lab=vcas}
C {lab_pin.sym} 600 30 0 1 {name=l129 lab=nbias}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M22 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {cascode: sets the drain of M4} 940 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 1 {name=l120 lab=nbias}
C {lab_pin.sym} 880 0 0 0 {name=l121 lab=vcas}
C {lab_pin.sym} 920 30 0 1 {name=l122 lab=nfoot}
C {lab_pin.sym} 920 0 0 1 {name=l123 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W/L = 8: weak inversion, so M5 holds 10 uA down to 0.15 V} 1240 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 1 {name=l12 lab=nfoot}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M2 l=3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1: UP source, 0.24 V headroom at 0.9 V} 40 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 1 {name=l4 lab=vdd12}
C {lab_pin.sym} -20 300 0 0 {name=l5 lab=ii_bias}
C {lab_pin.sym} 20 330 0 1 {name=l6 lab=source}
C {lab_pin.sym} 20 300 0 1 {name=l7 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=M23 l=1u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M22: M5 sees the drain voltage of M4 at any Vi} 340 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 1 {name=l124 lab=sink}
C {lab_pin.sym} 280 300 0 0 {name=l125 lab=vcas}
C {lab_pin.sym} 320 330 0 1 {name=l126 lab=sfoot}
C {lab_pin.sym} 320 300 0 1 {name=l127 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=M5 l=2u w=15.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {DN sink, 1.25 % under M4: the zero of net charge has the feedback leading at Vi = 0.3 V and lagging at 0.9 V, and this centres it} 640 240 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 1 {name=l16 lab=sfoot}
C {lab_pin.sym} 580 300 0 0 {name=l17 lab=nbias}
C {lab_pin.sym} 620 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l19 lab=vss}
C {sg13g2_stdcells/sg13g2_nand2_2.sym} 0 600 0 0 {name=x1 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {nand2_2: switch gates swing fully within the shortest pulse at slow} 40 540 0 0 0.2 0.2 {}
C {lab_pin.sym} -60 580 0 0 {name=l36 lab=up}
C {lab_pin.sym} -60 620 0 0 {name=l37 lab=en}
C {lab_pin.sym} 60 600 0 1 {name=l38 lab=up_n}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 300 600 0 0 {name=x2 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_2: dump gate as fast as the output gate} 340 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 260 600 0 0 {name=l39 lab=up_n}
C {lab_pin.sym} 340 600 0 1 {name=l40 lab=up_p}
C {sg13g2_stdcells/sg13g2_and2_2.sym} 600 600 0 0 {name=x3 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {and2_2: output switch leads the dump switch, as for UP} 640 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 540 580 0 0 {name=l41 lab=dn}
C {lab_pin.sym} 540 620 0 0 {name=l42 lab=en}
C {lab_pin.sym} 660 600 0 1 {name=l43 lab=dn_p}
C {sg13g2_stdcells/sg13g2_inv_2.sym} 900 600 0 0 {name=x4 VDD=vdd12 VSS=vss prefix=sg13g2_}
T {inv_2: dump gate as fast as the output gate} 940 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 860 600 0 0 {name=l44 lab=dn_p}
C {lab_pin.sym} 940 600 0 1 {name=l45 lab=dn_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 1 um: its gate swings fully within the shortest pulse at slow} 1240 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 1 {name=l20 lab=source}
C {lab_pin.sym} 1180 600 0 0 {name=l21 lab=up_n}
C {lab_pin.sym} 1220 630 0 1 {name=l22 lab=vi}
C {lab_pin.sym} 1220 600 0 1 {name=l23 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 600 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M6: idle current to the reference line} 1540 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 1 {name=l24 lab=source}
C {lab_pin.sym} 1480 600 0 0 {name=l25 lab=up_p}
C {lab_pin.sym} 1520 630 0 1 {name=l26 lab=copy}
C {lab_pin.sym} 1520 600 0 1 {name=l27 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 600 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 0.5 um: half the pMOS, its gate swings fully within the shortest pulse} 1840 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 1 {name=l28 lab=vi}
C {lab_pin.sym} 1780 600 0 0 {name=l29 lab=dn_p}
C {lab_pin.sym} 1820 630 0 1 {name=l30 lab=sink}
C {lab_pin.sym} 1820 600 0 1 {name=l31 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M8: idle current from the reference line} 2140 540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 1 {name=l32 lab=copy}
C {lab_pin.sym} 2080 600 0 0 {name=l33 lab=dn_n}
C {lab_pin.sym} 2120 630 0 1 {name=l34 lab=sink}
C {lab_pin.sym} 2120 600 0 1 {name=l35 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 900 0 0 {name=C1 model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
T {40 um square: Ci = 2.4 pF, the integral zero at a fifth to a seventh of the crossover, so the lock run settles within its window at slow} 40 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 1 {name=l46 lab=vi}
C {lab_pin.sym} 0 930 0 1 {name=l47 lab=vss}
C {sg13g2_stdcells/sg13g2_inv_1.sym} 300 900 0 0 {name=x5 VDD=vdd12 VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 260 900 0 0 {name=l98 lab=preset}
C {lab_pin.sym} 340 900 0 1 {name=l99 lab=preset_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 900 0 0 {name=M10 l=0.13u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 10 um: settles 3 pF in 16 ns at 1.14 V} 640 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 1 {name=l48 lab=vi}
C {lab_pin.sym} 580 900 0 0 {name=l49 lab=preset}
C {lab_pin.sym} 620 930 0 1 {name=l50 lab=vpreset}
C {lab_pin.sym} 620 900 0 1 {name=l51 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 900 0 0 {name=M11 l=0.13u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 20 um: pairs M10 near mid-rail} 940 840 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 870 0 1 {name=l52 lab=vi}
C {lab_pin.sym} 880 900 0 0 {name=l53 lab=preset_n}
C {lab_pin.sym} 920 930 0 1 {name=l54 lab=vpreset}
C {lab_pin.sym} 920 900 0 1 {name=l55 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M12 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 4 um: pair works above 0.5 V} 40 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 1 {name=l56 lab=nload}
C {lab_pin.sym} -20 1200 0 0 {name=l57 lab=vi}
C {lab_pin.sym} 20 1230 0 1 {name=l58 lab=ntail}
C {lab_pin.sym} 20 1200 0 1 {name=l59 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1200 0 0 {name=M13 l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M12} 340 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1170 0 1 {name=l60 lab=copy}
C {lab_pin.sym} 280 1200 0 0 {name=l61 lab=copy}
C {lab_pin.sym} 320 1230 0 1 {name=l62 lab=ntail}
C {lab_pin.sym} 320 1200 0 1 {name=l63 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1200 0 0 {name=M14 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 8 um, L = 1 um: load of the nMOS pair} 640 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1170 0 1 {name=l64 lab=vdd12}
C {lab_pin.sym} 580 1200 0 0 {name=l65 lab=nload}
C {lab_pin.sym} 620 1230 0 1 {name=l66 lab=nload}
C {lab_pin.sym} 620 1200 0 1 {name=l67 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1200 0 0 {name=M15 l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M14} 940 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 1170 0 1 {name=l68 lab=vdd12}
C {lab_pin.sym} 880 1200 0 0 {name=l69 lab=nload}
C {lab_pin.sym} 920 1230 0 1 {name=l70 lab=copy}
C {lab_pin.sym} 920 1200 0 1 {name=l71 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1200 0 0 {name=M16 l=2u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {copy of M4: 10 uA tail} 1240 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 1170 0 1 {name=l72 lab=ntail}
C {lab_pin.sym} 1180 1200 0 0 {name=l73 lab=nbias}
C {lab_pin.sym} 1220 1230 0 1 {name=l74 lab=vss}
C {lab_pin.sym} 1220 1200 0 1 {name=l75 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 1200 0 0 {name=M17 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {W = 8 um: pair works below 0.7 V} 1540 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1170 0 1 {name=l76 lab=ptail}
C {lab_pin.sym} 1480 1200 0 0 {name=l77 lab=vi}
C {lab_pin.sym} 1520 1230 0 1 {name=l78 lab=pload}
C {lab_pin.sym} 1520 1200 0 1 {name=l79 lab=vdd12}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1200 0 0 {name=M18 l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches M17} 1840 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 1170 0 1 {name=l80 lab=ptail}
C {lab_pin.sym} 1780 1200 0 0 {name=l81 lab=copy}
C {lab_pin.sym} 1820 1230 0 1 {name=l82 lab=copy}
C {lab_pin.sym} 1820 1200 0 1 {name=l83 lab=vdd12}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M19 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {W = 3 um, L = 1 um: load of the pMOS pair} 40 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1470 0 1 {name=l84 lab=pload}
C {lab_pin.sym} -20 1500 0 0 {name=l85 lab=pload}
C {lab_pin.sym} 20 1530 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l87 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1500 0 0 {name=M20 l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches M19} 340 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 1470 0 1 {name=l88 lab=copy}
C {lab_pin.sym} 280 1500 0 0 {name=l89 lab=pload}
C {lab_pin.sym} 320 1530 0 1 {name=l90 lab=vss}
C {lab_pin.sym} 320 1500 0 1 {name=l91 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 0 {name=M21 l=3u w=48u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
T {copy of M1: 10 uA tail} 640 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 1470 0 1 {name=l92 lab=vdd12}
C {lab_pin.sym} 580 1500 0 0 {name=l93 lab=ii_bias}
C {lab_pin.sym} 620 1530 0 1 {name=l94 lab=ptail}
C {lab_pin.sym} 620 1500 0 1 {name=l95 lab=vdd12}
C {sg13g2_pr/cap_cmim.sym} 900 1500 0 0 {name=C2 model=cap_cmim w=18.2u l=18.2u m=1 spiceprefix=X}
T {0.5 pF: holds the copy through a pump pulse} 940 1440 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1470 0 1 {name=l96 lab=copy}
C {lab_pin.sym} 900 1530 0 1 {name=l97 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 1800 0 0 {name=C10 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 1770 0 1 {name=l102 lab=source}
C {lab_pin.sym} 0 1830 0 1 {name=l103 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 1800 0 0 {name=C11 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 1770 0 1 {name=l104 lab=sink}
C {lab_pin.sym} 300 1830 0 1 {name=l105 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1800 0 0 {name=C12 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 600 1770 0 1 {name=l106 lab=up_n}
C {lab_pin.sym} 600 1830 0 1 {name=l107 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 1800 0 0 {name=C13 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 1770 0 1 {name=l108 lab=up_p}
C {lab_pin.sym} 900 1830 0 1 {name=l109 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 1800 0 0 {name=C14 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l110 lab=dn_n}
C {lab_pin.sym} 1200 1830 0 1 {name=l111 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1500 1800 0 0 {name=C15 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1500 1770 0 1 {name=l112 lab=dn_p}
C {lab_pin.sym} 1500 1830 0 1 {name=l113 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 1800 0 0 {name=C16 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 1770 0 1 {name=l114 lab=ii_bias}
C {lab_pin.sym} 1800 1830 0 1 {name=l115 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 2100 1800 0 0 {name=C17 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2100 1770 0 1 {name=l116 lab=nbias}
C {lab_pin.sym} 2100 1830 0 1 {name=l117 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 0 2100 0 0 {name=C18 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 2070 0 1 {name=l130 lab=vcas}
C {lab_pin.sym} 0 2130 0 1 {name=l131 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 300 2100 0 0 {name=C19 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 300 2070 0 1 {name=l132 lab=sfoot}
C {lab_pin.sym} 300 2130 0 1 {name=l133 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 2100 0 0 {name=C20 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 2070 0 1 {name=l118 lab=vi}
C {lab_pin.sym} 600 2130 0 1 {name=l119 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 2100 0 0 {name=C21 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 900 2070 0 1 {name=l100 lab=preset_n}
C {lab_pin.sym} 900 2130 0 1 {name=l101 lab=vss}
