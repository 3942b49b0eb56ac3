v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable} 0 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MEN1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {min length, 2x for pmos} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=MEN1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -30 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 400 0 0 0 {name=l6 lab=en}
C {lab_pin.sym} 440 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 440 0 0 1 {name=l8 lab=vss}
T {min length} 480 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=MEN2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 860 30 0 1 {name=l11 lab=enp}
C {lab_pin.sym} 860 0 0 1 {name=l12 lab=vdd}
T {as MEN1P} 900 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=MEN2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l13 lab=enp}
C {lab_pin.sym} 1240 0 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 1280 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1280 0 0 1 {name=l16 lab=vss}
T {as MEN1N} 1320 -60 0 0 0.2 0.2 {}
T {constant-gm core} 0 240 0 0 0.3 0.3 {}
T {cold: MC4 0.63 + MC1 0.45 = 1.08 V} 1700 260 0 0 0.2 0.2 {}
T {cold: MC3 0.59 + MC2 0.42 + RC1 0.07 = 1.08 V} 1700 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 320 0 0 {name=MC4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 320 0 0 {name=l18 lab=pgm}
C {lab_pin.sym} 20 350 0 1 {name=l19 lab=ngm}
C {lab_pin.sym} 20 320 0 1 {name=l20 lab=vdd}
T {pmos unit, mirror into MC1} 60 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 320 0 0 {name=MC3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 290 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 400 320 0 0 {name=l22 lab=pgm}
C {lab_pin.sym} 440 350 0 1 {name=l23 lab=pgm}
C {lab_pin.sym} 440 320 0 1 {name=l24 lab=vdd}
T {pmos unit, pgm diode} 480 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 320 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 290 0 1 {name=l25 lab=ngm}
C {lab_pin.sym} 820 320 0 0 {name=l26 lab=ngm}
C {lab_pin.sym} 860 350 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 860 320 0 1 {name=l28 lab=vss}
T {nmos unit, ngm diode at 10 uA} 900 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 320 0 0 {name=MC2A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 290 0 1 {name=l29 lab=pgm}
C {lab_pin.sym} 1240 320 0 0 {name=l30 lab=ngm}
C {lab_pin.sym} 1280 350 0 1 {name=l31 lab=src}
C {lab_pin.sym} 1280 320 0 1 {name=l32 lab=vss}
T {K = 4 units, 1 of 4} 1320 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 480 0 0 {name=MC2B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l33 lab=pgm}
C {lab_pin.sym} -20 480 0 0 {name=l34 lab=ngm}
C {lab_pin.sym} 20 510 0 1 {name=l35 lab=src}
C {lab_pin.sym} 20 480 0 1 {name=l36 lab=vss}
T {K = 4 units, 2 of 4} 60 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 480 0 0 {name=MC2C l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 450 0 1 {name=l37 lab=pgm}
C {lab_pin.sym} 400 480 0 0 {name=l38 lab=ngm}
C {lab_pin.sym} 440 510 0 1 {name=l39 lab=src}
C {lab_pin.sym} 440 480 0 1 {name=l40 lab=vss}
T {K = 4 units, 3 of 4} 480 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 480 0 0 {name=MC2D l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 450 0 1 {name=l41 lab=pgm}
C {lab_pin.sym} 820 480 0 0 {name=l42 lab=ngm}
C {lab_pin.sym} 860 510 0 1 {name=l43 lab=src}
C {lab_pin.sym} 860 480 0 1 {name=l44 lab=vss}
T {K = 4 units, 4 of 4} 900 420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 480 0 0 {name=RC1 w=1u l=38u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 450 0 1 {name=l45 lab=src}
C {lab_pin.sym} 1260 510 0 1 {name=l46 lab=vss}
T {9.9k, sets 10 uA at tt} 1320 420 0 0 0.2 0.2 {}
T {core off switches} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MOFF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l47 lab=ngm}
C {lab_pin.sym} -20 800 0 0 {name=l48 lab=enb}
C {lab_pin.sym} 20 830 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 20 800 0 1 {name=l50 lab=vss}
T {min length, holds ngm at vss} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 800 0 0 {name=MOFF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 400 800 0 0 {name=l52 lab=enp}
C {lab_pin.sym} 440 830 0 1 {name=l53 lab=pgm}
C {lab_pin.sym} 440 800 0 1 {name=l54 lab=vdd}
T {min length, holds pgm at vdd} 480 740 0 0 0.2 0.2 {}
T {start-up} 0 1040 0 0 0.3 0.3 {}
T {cold: MS1 1.07 + MS2 0.02 = 1.08 V} 1700 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1120 0 0 {name=MS1 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 1120 0 0 {name=l56 lab=enb}
C {lab_pin.sym} 20 1150 0 1 {name=l57 lab=st}
C {lab_pin.sym} 20 1120 0 1 {name=l58 lab=vdd}
T {long, about 1 uA pull-up} 60 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1120 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1090 0 1 {name=l59 lab=st}
C {lab_pin.sym} 400 1120 0 0 {name=l60 lab=ngm}
C {lab_pin.sym} 440 1150 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 440 1120 0 1 {name=l62 lab=vss}
T {unit, releases st near 0.3 V} 480 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1120 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1090 0 1 {name=l63 lab=pgm}
C {lab_pin.sym} 820 1120 0 0 {name=l64 lab=st}
C {lab_pin.sym} 860 1150 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 860 1120 0 1 {name=l66 lab=vss}
T {strong kick on pgm} 900 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1120 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1090 0 1 {name=l67 lab=st}
C {lab_pin.sym} 1240 1120 0 0 {name=l68 lab=enb}
C {lab_pin.sym} 1280 1150 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 1280 1120 0 1 {name=l70 lab=vss}
T {min length, st low when off} 1320 1060 0 0 0.2 0.2 {}
T {iref receiver and pref} 0 1360 0 0 0.3 0.3 {}
T {cold: MR1 0.48 V at the iref pin} 1700 1380 0 0 0.2 0.2 {}
T {cold: MR3 0.64 + MR2 0.44 = 1.08 V} 1700 1410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1440 0 0 {name=MR1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l71 lab=iref}
C {lab_pin.sym} -20 1440 0 0 {name=l72 lab=nref}
C {lab_pin.sym} 20 1470 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 20 1440 0 1 {name=l74 lab=vss}
T {nmos unit, nref diode} 60 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 1440 0 0 {name=RR1 w=1u l=4u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 1410 0 1 {name=l75 lab=iref}
C {lab_pin.sym} 420 1470 0 1 {name=l76 lab=nref}
T {1.1k, no dc current when on} 480 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1440 0 0 {name=MOFF6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1410 0 1 {name=l77 lab=iref}
C {lab_pin.sym} 820 1440 0 0 {name=l78 lab=enb}
C {lab_pin.sym} 860 1470 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 860 1440 0 1 {name=l80 lab=vss}
T {min length, takes iref when off} 900 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1440 0 0 {name=MOFF3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 1410 0 1 {name=l81 lab=nref}
C {lab_pin.sym} 1240 1440 0 0 {name=l82 lab=enb}
C {lab_pin.sym} 1280 1470 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1280 1440 0 1 {name=l84 lab=vss}
T {min length, holds nref at vss} 1320 1380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1600 0 0 {name=MR2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1570 0 1 {name=l85 lab=pref}
C {lab_pin.sym} -20 1600 0 0 {name=l86 lab=nref}
C {lab_pin.sym} 20 1630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 20 1600 0 1 {name=l88 lab=vss}
T {nmos unit, iref copy} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1600 0 0 {name=MR3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 400 1600 0 0 {name=l90 lab=pref}
C {lab_pin.sym} 440 1630 0 1 {name=l91 lab=pref}
C {lab_pin.sym} 440 1600 0 1 {name=l92 lab=vdd}
T {pmos unit, pref diode} 480 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1600 0 0 {name=MOFF4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 860 1570 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 820 1600 0 0 {name=l94 lab=enp}
C {lab_pin.sym} 860 1630 0 1 {name=l95 lab=pref}
C {lab_pin.sym} 860 1600 0 1 {name=l96 lab=vdd}
T {min length, holds pref at vdd} 900 1540 0 0 0.2 0.2 {}
T {ready detector} 0 1840 0 0 0.3 0.3 {}
T {cold: MD3 0.53 + MD2 0.51 + RD1 0.05 = 1.08 V} 1700 1860 0 0 0.2 0.2 {}
T {cold: MD4 1.04 + MD5A/B 0.04 = 1.08 V, det low when ready} 1700 1890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1920 0 0 {name=MD3 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 1920 0 0 {name=l98 lab=pd}
C {lab_pin.sym} 20 1950 0 1 {name=l99 lab=pd}
C {lab_pin.sym} 20 1920 0 1 {name=l100 lab=vdd}
T {pmos unit, replica diode} 60 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1920 0 0 {name=MD4 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1890 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 400 1920 0 0 {name=l102 lab=pd}
C {lab_pin.sym} 440 1950 0 1 {name=l103 lab=det}
C {lab_pin.sym} 440 1920 0 1 {name=l104 lab=vdd}
T {pmos unit, replica copy} 480 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1920 0 0 {name=MD2 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 1890 0 1 {name=l105 lab=pd}
C {lab_pin.sym} 820 1920 0 0 {name=l106 lab=ngm}
C {lab_pin.sym} 860 1950 0 1 {name=l107 lab=dsrc}
C {lab_pin.sym} 860 1920 0 1 {name=l108 lab=vss}
T {nmos unit, one MC2 unit} 900 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1260 1920 0 0 {name=RD1 w=1u l=62u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1260 1890 0 1 {name=l109 lab=dsrc}
C {lab_pin.sym} 1260 1950 0 1 {name=l110 lab=vss}
T {16.2k, 1.6x RC1, trip near 70%} 1320 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MD5A l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=l111 lab=det}
C {lab_pin.sym} -20 2080 0 0 {name=l112 lab=ngm}
C {lab_pin.sym} 20 2110 0 1 {name=l113 lab=dmid}
C {lab_pin.sym} 20 2080 0 1 {name=l114 lab=vss}
T {nmos unit, upper of pair} 60 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 2080 0 0 {name=MD5B l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 2050 0 1 {name=l115 lab=dmid}
C {lab_pin.sym} 400 2080 0 0 {name=l116 lab=ngm}
C {lab_pin.sym} 440 2110 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 440 2080 0 1 {name=l118 lab=vss}
T {nmos unit, lower of pair} 480 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2080 0 0 {name=MD6 l=4u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2050 0 1 {name=l119 lab=det}
C {lab_pin.sym} 820 2080 0 0 {name=l120 lab=ngm}
C {lab_pin.sym} 860 2110 0 1 {name=l121 lab=dhys}
C {lab_pin.sym} 860 2080 0 1 {name=l122 lab=vss}
T {quarter unit, hysteresis} 900 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=MD7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 1 {name=l123 lab=dhys}
C {lab_pin.sym} 1240 2080 0 0 {name=l124 lab=rdy1}
C {lab_pin.sym} 1280 2110 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1280 2080 0 1 {name=l126 lab=vss}
T {min length, hysteresis switch} 1320 2020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2240 0 0 {name=MOFF5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2210 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -20 2240 0 0 {name=l128 lab=enp}
C {lab_pin.sym} 20 2270 0 1 {name=l129 lab=det}
C {lab_pin.sym} 20 2240 0 1 {name=l130 lab=vdd}
T {min length, det high when off} 60 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2240 0 0 {name=MRD1P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2210 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 400 2240 0 0 {name=l132 lab=det}
C {lab_pin.sym} 440 2270 0 1 {name=l133 lab=rdy1}
C {lab_pin.sym} 440 2240 0 1 {name=l134 lab=vdd}
T {min length} 480 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2240 0 0 {name=MRD1N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2210 0 1 {name=l135 lab=rdy1}
C {lab_pin.sym} 820 2240 0 0 {name=l136 lab=det}
C {lab_pin.sym} 860 2270 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 860 2240 0 1 {name=l138 lab=vss}
T {min length} 900 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 2240 0 0 {name=MRD2P l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 2210 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1240 2240 0 0 {name=l140 lab=rdy1}
C {lab_pin.sym} 1280 2270 0 1 {name=l141 lab=rdy2}
C {lab_pin.sym} 1280 2240 0 1 {name=l142 lab=vdd}
T {min length} 1320 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MRD2N l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l143 lab=rdy2}
C {lab_pin.sym} -20 2400 0 0 {name=l144 lab=rdy1}
C {lab_pin.sym} 20 2430 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 20 2400 0 1 {name=l146 lab=vss}
T {min length} 60 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2400 0 0 {name=MRD3P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 2370 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 400 2400 0 0 {name=l148 lab=rdy2}
C {lab_pin.sym} 440 2430 0 1 {name=l149 lab=ready}
C {lab_pin.sym} 440 2400 0 1 {name=l150 lab=vdd}
T {output drive} 480 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 2400 0 0 {name=MRD3N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 2370 0 1 {name=l151 lab=ready}
C {lab_pin.sym} 820 2400 0 0 {name=l152 lab=rdy2}
C {lab_pin.sym} 860 2430 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 860 2400 0 1 {name=l154 lab=vss}
T {output drive} 900 2340 0 0 0.2 0.2 {}
T {POTQ bias: constant-gm core on rppd, iref receiver, start-up and ready} -300 -300 0 0 0.25 0.25 {}
T {line units: nmos l=1u w=2u and pmos l=1u w=4u, 10 uA each} -300 -270 0 0 0.25 0.25 {}
T {pmos unit Vsg at 10 uA is 0.59 V at tt and 0.64 V at cold} -300 -240 0 0 0.25 0.25 {}
T {consumers copy the lines with these units, w in multiples of the unit} -300 -210 0 0 0.25 0.25 {}
T {ready compares one ngm unit with a replica of MC2 degenerated by RD1} -300 -180 0 0 0.25 0.25 {}
C {sg13g2_pr/sub.sym} -300 240 0 0 {name=l0 lab=sub!}
T {rppd body is the global sub!, the top level ties it to vss} -280 230 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 40 0 0 {name=p3 lab=en}
C {iopin.sym} -300 60 0 0 {name=p4 lab=iref}
C {iopin.sym} -300 80 0 0 {name=p5 lab=ready}
C {iopin.sym} -300 100 0 0 {name=p6 lab=nref}
C {iopin.sym} -300 120 0 0 {name=p7 lab=pref}
C {iopin.sym} -300 140 0 0 {name=p8 lab=ngm}
C {iopin.sym} -300 160 0 0 {name=p9 lab=pgm}
