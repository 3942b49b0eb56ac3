v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/agc.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/agc.cells, do not edit} -180 -80 0 0 0.3 0.3 {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 40 0 0 {name=p3 lab=en}
C {iopin.sym} -180 60 0 0 {name=p4 lab=ready}
C {iopin.sym} -180 80 0 0 {name=p5 lab=rep1}
C {iopin.sym} -180 100 0 0 {name=p6 lab=rep2}
C {iopin.sym} -180 120 0 0 {name=p7 lab=vtail}
C {iopin.sym} -180 140 0 0 {name=p8 lab=hold}
C {iopin.sym} -180 160 0 0 {name=p9 lab=nref}
C {iopin.sym} -180 180 0 0 {name=p10 lab=pref}
C {iopin.sym} -180 200 0 0 {name=p11 lab=trim0}
C {iopin.sym} -180 220 0 0 {name=p12 lab=trim1}
C {iopin.sym} -180 240 0 0 {name=p13 lab=trim2}
C {iopin.sym} -180 260 0 0 {name=p14 lab=trim3}
C {iopin.sym} -180 280 0 0 {name=p15 lab=trim4}
C {sg13g2_pr/sub.sym} -180 340 0 0 {name=l0 lab=sub!}
T {hold while en is low or the bias is not ready} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {NAND of en and delayed ready} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 100 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 130 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 920 100 0 0 {name=l6 lab=rdb2}
C {lab_pin.sym} 960 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 960 100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 100 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 70 0 1 {name=l9 lab=hold}
C {lab_pin.sym} 1340 100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1380 130 0 1 {name=l11 lab=na}
C {lab_pin.sym} 1380 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=na}
C {lab_pin.sym} 80 260 0 0 {name=l14 lab=rdb2}
C {lab_pin.sym} 120 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 520 260 0 0 {name=RRD w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 230 0 1 {name=l17 lab=ready}
C {lab_pin.sym} 520 290 0 1 {name=l18 lab=rdd}
T {200 kOhm} 580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 260 0 0 {name=CRD model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 940 230 0 1 {name=l19 lab=rdd}
C {lab_pin.sym} 940 290 0 1 {name=l20 lab=vss}
T {1.5 pF, 300 ns for the references to settle before release} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l21 lab=rdb1}
C {lab_pin.sym} 80 420 0 0 {name=l22 lab=rdd}
C {lab_pin.sym} 120 390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 420 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 390 0 1 {name=l25 lab=rdb1}
C {lab_pin.sym} 500 420 0 0 {name=l26 lab=rdd}
C {lab_pin.sym} 540 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 540 420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 420 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 450 0 1 {name=l29 lab=rdb2}
C {lab_pin.sym} 920 420 0 0 {name=l30 lab=rdb1}
C {lab_pin.sym} 960 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 960 420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 420 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 390 0 1 {name=l33 lab=rdb2}
C {lab_pin.sym} 1340 420 0 0 {name=l34 lab=rdb1}
C {lab_pin.sym} 1380 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1380 420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 580 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 610 0 1 {name=l37 lab=holdb}
C {lab_pin.sym} 80 580 0 0 {name=l38 lab=hold}
C {lab_pin.sym} 120 550 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 120 580 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 580 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 550 0 1 {name=l41 lab=holdb}
C {lab_pin.sym} 500 580 0 0 {name=l42 lab=hold}
C {lab_pin.sym} 540 610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 540 580 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 580 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 610 0 1 {name=l45 lab=enb}
C {lab_pin.sym} 920 580 0 0 {name=l46 lab=en}
C {lab_pin.sym} 960 550 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 960 580 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 580 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 550 0 1 {name=l49 lab=enb}
C {lab_pin.sym} 1340 580 0 0 {name=l50 lab=en}
C {lab_pin.sym} 1380 610 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1380 580 0 1 {name=l52 lab=vss}
T {detector reference level} 0 740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 840 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l53 lab=vr}
C {lab_pin.sym} 80 840 0 0 {name=l54 lab=pref}
C {lab_pin.sym} 120 810 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 120 840 0 1 {name=l56 lab=vdd}
T {5 uA} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l57 lab=vr}
C {lab_pin.sym} 500 840 0 0 {name=l58 lab=vr}
C {lab_pin.sym} 540 870 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 540 840 0 1 {name=l60 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 940 840 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 940 810 0 1 {name=l61 lab=vr}
C {lab_pin.sym} 940 870 0 1 {name=l62 lab=vss}
T {2 pF} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1360 840 0 0 {name=RF w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 810 0 1 {name=l63 lab=rep1}
C {lab_pin.sym} 1360 870 0 1 {name=l64 lab=vrf}
T {200 kOhm} 1420 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CF model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l65 lab=vrf}
C {lab_pin.sym} 100 1030 0 1 {name=l66 lab=vss}
T {0.5 pF, so vrf follows the DC of rep1 within the first microsecond} 160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1000 0 0 {name=MNFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l67 lab=vrf}
C {lab_pin.sym} 920 1000 0 0 {name=l68 lab=hold}
C {lab_pin.sym} 960 1030 0 1 {name=l69 lab=rep1}
C {lab_pin.sym} 960 1000 0 1 {name=l70 lab=vss}
T {shorts RF during hold} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1000 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1030 0 1 {name=l71 lab=vrf}
C {lab_pin.sym} 1340 1000 0 0 {name=l72 lab=holdb}
C {lab_pin.sym} 1380 970 0 1 {name=l73 lab=rep1}
C {lab_pin.sym} 1380 1000 0 1 {name=l74 lab=vdd}
T {replica load} 0 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 1260 0 0 {name=RD w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1230 0 1 {name=l75 lab=rep1}
C {lab_pin.sym} 100 1290 0 1 {name=l76 lab=vr}
T {16 kOhm, +-200 mV at regulation} 160 1200 0 0 0.2 0.2 {}
T {threshold levels from iref, 0.09 V on each side} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 1520 0 0 {name=RPT w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1490 0 1 {name=l77 lab=pref}
C {lab_pin.sym} 100 1550 0 1 {name=l78 lab=pth}
T {200 kOhm} 160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1520 0 0 {name=CPT model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1490 0 1 {name=l79 lab=pth}
C {lab_pin.sym} 520 1550 0 1 {name=l80 lab=vdd}
T {1.5 pF, 0.3 us, slower than the PI zero so that an iref step does not overshoot} 580 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=MPTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l81 lab=pth}
C {lab_pin.sym} 80 1680 0 0 {name=l82 lab=holdb}
C {lab_pin.sym} 120 1650 0 1 {name=l83 lab=pref}
C {lab_pin.sym} 120 1680 0 1 {name=l84 lab=vdd}
T {shorts RPT during hold, so the threshold is up at release} 160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1680 0 0 {name=MNTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l85 lab=pth}
C {lab_pin.sym} 920 1680 0 0 {name=l86 lab=hold}
C {lab_pin.sym} 960 1710 0 1 {name=l87 lab=pref}
C {lab_pin.sym} 960 1680 0 1 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1840 0 0 {name=MPIT l=2u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=l89 lab=gp}
C {lab_pin.sym} 80 1840 0 0 {name=l90 lab=pth}
C {lab_pin.sym} 120 1810 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 1840 0 1 {name=l92 lab=vdd}
T {2.9 uA, puts io1 near 108 uA at fast and 90 uA at cold} 160 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1840 0 0 {name=MPIS l=2u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1870 0 1 {name=l93 lab=ism}
C {lab_pin.sym} 920 1840 0 0 {name=l94 lab=pth}
C {lab_pin.sym} 960 1810 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 960 1840 0 1 {name=l96 lab=vdd}
T {as MPIT} 1000 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1840 0 0 {name=MNID l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1810 0 1 {name=l97 lab=ism}
C {lab_pin.sym} 1340 1840 0 0 {name=l98 lab=ism}
C {lab_pin.sym} 1380 1870 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1380 1840 0 1 {name=l100 lab=vss}
C {sg13g2_pr/rppd.sym} 100 2000 0 0 {name=RTP1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1970 0 1 {name=l101 lab=gp}
C {lab_pin.sym} 100 2030 0 1 {name=l102 lab=tp1}
T {two RD units, so rppd cancels} 160 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 2000 0 0 {name=RTP2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1970 0 1 {name=l103 lab=tp1}
C {lab_pin.sym} 940 2030 0 1 {name=l104 lab=vrf}
C {sg13g2_pr/rppd.sym} 1360 2000 0 0 {name=RTN1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1970 0 1 {name=l105 lab=vrf}
C {lab_pin.sym} 1360 2030 0 1 {name=l106 lab=tn1}
C {sg13g2_pr/rppd.sym} 100 2160 0 0 {name=RTN2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2130 0 1 {name=l107 lab=tn1}
C {lab_pin.sym} 100 2190 0 1 {name=l108 lab=gv}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MNIT l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l109 lab=gv}
C {lab_pin.sym} 500 2160 0 0 {name=l110 lab=ism}
C {lab_pin.sym} 540 2190 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 540 2160 0 1 {name=l112 lab=vss}
T {a copy of MPIT, so next to nothing is left to flow through RF} 580 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 2160 0 0 {name=CGP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 2130 0 1 {name=l113 lab=gp}
C {lab_pin.sym} 1360 2190 0 1 {name=l114 lab=vss}
T {0.25 pF} 1420 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2320 0 0 {name=CGV model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2290 0 1 {name=l115 lab=gv}
C {lab_pin.sym} 100 2350 0 1 {name=l116 lab=vss}
T {peak hold and its reference follower} 0 2480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2580 0 0 {name=MNPK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2550 0 1 {name=l117 lab=dpk}
C {lab_pin.sym} 80 2580 0 0 {name=l118 lab=rep1}
C {lab_pin.sym} 120 2610 0 1 {name=l119 lab=pk}
C {lab_pin.sym} 120 2580 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2580 0 0 {name=MPPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2610 0 1 {name=l121 lab=dpk}
C {lab_pin.sym} 500 2580 0 0 {name=l122 lab=hold}
C {lab_pin.sym} 540 2550 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 540 2580 0 1 {name=l124 lab=vdd}
T {off during hold, so the clamp holds} 580 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2580 0 0 {name=MNPB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2550 0 1 {name=l125 lab=pk}
C {lab_pin.sym} 1340 2580 0 0 {name=l126 lab=nref}
C {lab_pin.sym} 1380 2610 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1380 2580 0 1 {name=l128 lab=vss}
T {1 uA bleed} 1420 2520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2740 0 0 {name=CPK model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2710 0 1 {name=l129 lab=pk}
C {lab_pin.sym} 100 2770 0 1 {name=l130 lab=vss}
T {1 pF, droops 50 mV a cycle but follows a falling envelope at 1 V/us} 160 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2740 0 0 {name=MNPR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2710 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 920 2740 0 0 {name=l132 lab=gp}
C {lab_pin.sym} 960 2770 0 1 {name=l133 lab=pt}
C {lab_pin.sym} 960 2740 0 1 {name=l134 lab=vss}
T {as MNPK} 1000 2680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2740 0 0 {name=MNPT l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2710 0 1 {name=l135 lab=pt}
C {lab_pin.sym} 1340 2740 0 0 {name=l136 lab=nref}
C {lab_pin.sym} 1380 2770 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1380 2740 0 1 {name=l138 lab=vss}
T {as MNPB} 1420 2680 0 0 0.2 0.2 {}
T {valley hold and its reference follower} 0 2900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3000 0 0 {name=MPVL l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3030 0 1 {name=l139 lab=dvl}
C {lab_pin.sym} 80 3000 0 0 {name=l140 lab=rep1}
C {lab_pin.sym} 120 2970 0 1 {name=l141 lab=vl}
C {lab_pin.sym} 120 3000 0 1 {name=l142 lab=vl}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3000 0 0 {name=MNVL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2970 0 1 {name=l143 lab=dvl}
C {lab_pin.sym} 500 3000 0 0 {name=l144 lab=holdb}
C {lab_pin.sym} 540 3030 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 540 3000 0 1 {name=l146 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3000 0 0 {name=MPVB l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3030 0 1 {name=l147 lab=vl}
C {lab_pin.sym} 920 3000 0 0 {name=l148 lab=pref}
C {lab_pin.sym} 960 2970 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 960 3000 0 1 {name=l150 lab=vdd}
T {1 uA bleed} 1000 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 3000 0 0 {name=CVL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 2970 0 1 {name=l151 lab=vl}
C {lab_pin.sym} 1360 3030 0 1 {name=l152 lab=vss}
T {1 pF} 1420 2940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3160 0 0 {name=MPVR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3190 0 1 {name=l153 lab=dvr}
C {lab_pin.sym} 80 3160 0 0 {name=l154 lab=gv}
C {lab_pin.sym} 120 3130 0 1 {name=l155 lab=vt}
C {lab_pin.sym} 120 3160 0 1 {name=l156 lab=vt}
T {as MPVL, own well at the source} 160 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3160 0 0 {name=MNVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3130 0 1 {name=l157 lab=dvr}
C {lab_pin.sym} 920 3160 0 0 {name=l158 lab=en}
C {lab_pin.sym} 960 3190 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 960 3160 0 1 {name=l160 lab=vss}
T {stops the pulled-up vt from leaking while en is low} 1000 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3320 0 0 {name=MPVT l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3350 0 1 {name=l161 lab=vt}
C {lab_pin.sym} 80 3320 0 0 {name=l162 lab=pref}
C {lab_pin.sym} 120 3290 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 120 3320 0 1 {name=l164 lab=vdd}
T {as MPVB} 160 3260 0 0 0.2 0.2 {}
T {hold capacitors sit at the threshold levels during hold} 0 3480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3580 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3550 0 1 {name=l165 lab=pk}
C {lab_pin.sym} 80 3580 0 0 {name=l166 lab=hold}
C {lab_pin.sym} 120 3610 0 1 {name=l167 lab=pt}
C {lab_pin.sym} 120 3580 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3580 0 0 {name=MNCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3550 0 1 {name=l169 lab=vl}
C {lab_pin.sym} 500 3580 0 0 {name=l170 lab=hold}
C {lab_pin.sym} 540 3610 0 1 {name=l171 lab=vt}
C {lab_pin.sym} 540 3580 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3580 0 0 {name=MPCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3610 0 1 {name=l173 lab=vl}
C {lab_pin.sym} 920 3580 0 0 {name=l174 lab=holdb}
C {lab_pin.sym} 960 3550 0 1 {name=l175 lab=vt}
C {lab_pin.sym} 960 3580 0 1 {name=l176 lab=vdd}
T {difference amplifier, PMOS pair on the peak side, NMOS pair on the valley side} 0 3740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3840 0 0 {name=MPQT l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3870 0 1 {name=l177 lab=pcs}
C {lab_pin.sym} 80 3840 0 0 {name=l178 lab=qp}
C {lab_pin.sym} 120 3810 0 1 {name=l179 lab=vdd}
C {lab_pin.sym} 120 3840 0 1 {name=l180 lab=vdd}
T {58 nA at tt and 106 nA at slow, sets the loop gain} 160 3780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3840 0 0 {name=MPQ1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3870 0 1 {name=l181 lab=dnu}
C {lab_pin.sym} 920 3840 0 0 {name=l182 lab=pk}
C {lab_pin.sym} 960 3810 0 1 {name=l183 lab=pcs}
C {lab_pin.sym} 960 3840 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3840 0 0 {name=MPQ2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3870 0 1 {name=l185 lab=dnm}
C {lab_pin.sym} 1340 3840 0 0 {name=l186 lab=pt}
C {lab_pin.sym} 1380 3810 0 1 {name=l187 lab=pcs}
C {lab_pin.sym} 1380 3840 0 1 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4000 0 0 {name=MNQT l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3970 0 1 {name=l189 lab=ncs}
C {lab_pin.sym} 80 4000 0 0 {name=l190 lab=qn}
C {lab_pin.sym} 120 4030 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 120 4000 0 1 {name=l192 lab=vss}
T {109 nA at tt and 169 nA at slow} 160 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4000 0 0 {name=MNQ1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3970 0 1 {name=l193 lab=dpm}
C {lab_pin.sym} 920 4000 0 0 {name=l194 lab=vl}
C {lab_pin.sym} 960 4030 0 1 {name=l195 lab=ncs}
C {lab_pin.sym} 960 4000 0 1 {name=l196 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 4000 0 0 {name=MNQ2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3970 0 1 {name=l197 lab=dpd}
C {lab_pin.sym} 1340 4000 0 0 {name=l198 lab=vt}
C {lab_pin.sym} 1380 4030 0 1 {name=l199 lab=ncs}
C {lab_pin.sym} 1380 4000 0 1 {name=l200 lab=vss}
T {up and down currents summed crosswise, so vctl swings rail to rail} 0 4160 0 0 0.3 0.3 {}
T {These mirrors run at 20 to 280 nA, so their gate area sets a pole at every node. With 8 to 32 um2 those poles} 1720 4180 0 0 0.2 0.2 {}
T {sat near 1.5 MHz (estimated), on the loop's crossover, and the loop rang at cold and fast. At 1 to 2 um2 they} 1720 4210 0 0 0.2 0.2 {}
T {sit near 10 MHz.} 1720 4240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4260 0 0 {name=MNU1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4230 0 1 {name=l201 lab=dnu}
C {lab_pin.sym} 80 4260 0 0 {name=l202 lab=dnu}
C {lab_pin.sym} 120 4290 0 1 {name=l203 lab=vss}
C {lab_pin.sym} 120 4260 0 1 {name=l204 lab=vss}
T {small for a fast node, 1 um2 and 3.9 mV sigma, about 2 % of amplitude} 160 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4260 0 0 {name=MNU2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4230 0 1 {name=l205 lab=dpm}
C {lab_pin.sym} 920 4260 0 0 {name=l206 lab=dnu}
C {lab_pin.sym} 960 4290 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 960 4260 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 4260 0 0 {name=MPW1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 4290 0 1 {name=l209 lab=dpd}
C {lab_pin.sym} 1340 4260 0 0 {name=l210 lab=dpd}
C {lab_pin.sym} 1380 4230 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 1380 4260 0 1 {name=l212 lab=vdd}
T {small for a fast node} 1420 4200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4420 0 0 {name=MPW2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4450 0 1 {name=l213 lab=dnm}
C {lab_pin.sym} 80 4420 0 0 {name=l214 lab=dpd}
C {lab_pin.sym} 120 4390 0 1 {name=l215 lab=vdd}
C {lab_pin.sym} 120 4420 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4420 0 0 {name=MPM1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4450 0 1 {name=l217 lab=dpm}
C {lab_pin.sym} 500 4420 0 0 {name=l218 lab=dpm}
C {lab_pin.sym} 540 4390 0 1 {name=l219 lab=vdd}
C {lab_pin.sym} 540 4420 0 1 {name=l220 lab=vdd}
T {small for a fast node, MNQ1 keeps its drain headroom when vl sits near vdd} 580 4360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 4420 0 0 {name=MPM2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 4450 0 1 {name=l221 lab=vctl}
C {lab_pin.sym} 1340 4420 0 0 {name=l222 lab=dpm}
C {lab_pin.sym} 1380 4390 0 1 {name=l223 lab=vdd}
C {lab_pin.sym} 1380 4420 0 1 {name=l224 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4580 0 0 {name=MNM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4550 0 1 {name=l225 lab=dnm}
C {lab_pin.sym} 80 4580 0 0 {name=l226 lab=dnm}
C {lab_pin.sym} 120 4610 0 1 {name=l227 lab=vss}
C {lab_pin.sym} 120 4580 0 1 {name=l228 lab=vss}
T {small for a fast node} 160 4520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4580 0 0 {name=MNM2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4550 0 1 {name=l229 lab=vctl}
C {lab_pin.sym} 500 4580 0 0 {name=l230 lab=dnm}
C {lab_pin.sym} 540 4610 0 1 {name=l231 lab=vss}
C {lab_pin.sym} 540 4580 0 1 {name=l232 lab=vss}
T {PI filter} 0 4740 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 4840 0 0 {name=RZ w=0.5u l=192u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4810 0 1 {name=l233 lab=vctl}
C {lab_pin.sym} 100 4870 0 1 {name=l234 lab=vint}
T {100 kOhm} 160 4780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4840 0 0 {name=CI model=cap_cmim w=32.7u l=32.7u m=1 spiceprefix=X}
C {lab_pin.sym} 520 4810 0 1 {name=l235 lab=vint}
C {lab_pin.sym} 520 4870 0 1 {name=l236 lab=vss}
T {1.6 pF, zero at 1 MHz} 580 4780 0 0 0.2 0.2 {}
T {fast attack} 0 5000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5100 0 0 {name=MPF l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5130 0 1 {name=l237 lab=rep2}
C {lab_pin.sym} 80 5100 0 0 {name=l238 lab=pref}
C {lab_pin.sym} 120 5070 0 1 {name=l239 lab=vdd}
C {lab_pin.sym} 120 5100 0 1 {name=l240 lab=vdd}
T {17.5 uA, 1.4 times the regulated replica peak} 160 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 5100 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 5130 0 1 {name=l241 lab=dn2}
C {lab_pin.sym} 920 5100 0 0 {name=l242 lab=rep2}
C {lab_pin.sym} 960 5070 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 960 5100 0 1 {name=l244 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5100 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5070 0 1 {name=l245 lab=dn2}
C {lab_pin.sym} 1340 5100 0 0 {name=l246 lab=rep2}
C {lab_pin.sym} 1380 5130 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1380 5100 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5260 0 0 {name=MNFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5230 0 1 {name=l249 lab=vint}
C {lab_pin.sym} 80 5260 0 0 {name=l250 lab=dn2}
C {lab_pin.sym} 120 5290 0 1 {name=l251 lab=fa}
C {lab_pin.sym} 120 5260 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5260 0 0 {name=MNFS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5230 0 1 {name=l253 lab=fa}
C {lab_pin.sym} 500 5260 0 0 {name=l254 lab=nref}
C {lab_pin.sym} 540 5290 0 1 {name=l255 lab=vss}
C {lab_pin.sym} 540 5260 0 1 {name=l256 lab=vss}
T {2.5 uA, a stronger pull ran the loop into a limit cycle} 580 5200 0 0 0.2 0.2 {}
T {pair tail reference} 0 5420 0 0 0.3 0.3 {}
T {The loop gain falls with temperature, because slow runs more tail through a larger RV and the pairs' gm/I} 1720 5440 0 0 0.2 0.2 {}
T {falls as 1/T. The pair tails copy I(MPGB) times a triode's resistance over RGC, which rises with temperature} 1720 5470 0 0 0.2 0.2 {}
T {and falls with vdd, so slow gets 2.5 times the old tail current while fast keeps it.} 1720 5500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5520 0 0 {name=MPGB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5550 0 1 {name=l257 lab=qb}
C {lab_pin.sym} 80 5520 0 0 {name=l258 lab=pref}
C {lab_pin.sym} 120 5490 0 1 {name=l259 lab=vdd}
C {lab_pin.sym} 120 5520 0 1 {name=l260 lab=vdd}
T {5 uA} 160 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5520 0 0 {name=MNGB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5490 0 1 {name=l261 lab=qb}
C {lab_pin.sym} 500 5520 0 0 {name=l262 lab=qb}
C {lab_pin.sym} 540 5550 0 1 {name=l263 lab=qs}
C {lab_pin.sym} 540 5520 0 1 {name=l264 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5520 0 0 {name=MNGR l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5490 0 1 {name=l265 lab=qs}
C {lab_pin.sym} 920 5520 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 960 5550 0 1 {name=l267 lab=vss}
C {lab_pin.sym} 960 5520 0 1 {name=l268 lab=vss}
T {triode} 1000 5460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5680 0 0 {name=MNGC l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5650 0 1 {name=l269 lab=qp}
C {lab_pin.sym} 80 5680 0 0 {name=l270 lab=qb}
C {lab_pin.sym} 120 5710 0 1 {name=l271 lab=qc}
C {lab_pin.sym} 120 5680 0 1 {name=l272 lab=vss}
T {a fifth of MNGB, near its current density} 160 5620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 5680 0 0 {name=RGC w=0.5u l=260u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 5650 0 1 {name=l273 lab=qc}
C {lab_pin.sym} 940 5710 0 1 {name=l274 lab=vss}
T {135 kOhm} 1000 5620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 5680 0 0 {name=MPGD l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 5710 0 1 {name=l275 lab=qp}
C {lab_pin.sym} 1340 5680 0 0 {name=l276 lab=qp}
C {lab_pin.sym} 1380 5650 0 1 {name=l277 lab=vdd}
C {lab_pin.sym} 1380 5680 0 1 {name=l278 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5840 0 0 {name=MPGE l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5870 0 1 {name=l279 lab=qn}
C {lab_pin.sym} 80 5840 0 0 {name=l280 lab=qp}
C {lab_pin.sym} 120 5810 0 1 {name=l281 lab=vdd}
C {lab_pin.sym} 120 5840 0 1 {name=l282 lab=vdd}
T {copy for the NMOS pair's tail} 160 5780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5840 0 0 {name=MNGD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5810 0 1 {name=l283 lab=qn}
C {lab_pin.sym} 920 5840 0 0 {name=l284 lab=qn}
C {lab_pin.sym} 960 5870 0 1 {name=l285 lab=vss}
C {lab_pin.sym} 960 5840 0 1 {name=l286 lab=vss}
T {trim line and preset, on only while hold is high} 0 6000 0 0 0.3 0.3 {}
T {The regulated MNV current rises with temperature (5.3 uA at cold, 7.1 at tt, 8.5 at slow, 6.8 at fast), and the} 1720 6020 0 0 0.2 0.2 {}
T {fixed 9.5 uA preset sat 85 % above it at cold. The triode under the replica raises its resistance with temperature} 1720 6050 0 0 0.2 0.2 {}
T {and lowers it with vdd, so the preset reads 7.2, 8.0, 10.0 and 7.2 uA at code 16.} 1720 6080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 6100 0 0 {name=MPKE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 6130 0 1 {name=l287 lab=kp}
C {lab_pin.sym} 80 6100 0 0 {name=l288 lab=holdb}
C {lab_pin.sym} 120 6070 0 1 {name=l289 lab=vdd}
C {lab_pin.sym} 120 6100 0 1 {name=l290 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 6100 0 0 {name=MPK l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 6130 0 1 {name=l291 lab=ncode}
C {lab_pin.sym} 500 6100 0 0 {name=l292 lab=pref}
C {lab_pin.sym} 540 6070 0 1 {name=l293 lab=kp}
C {lab_pin.sym} 540 6100 0 1 {name=l294 lab=vdd}
T {10 uA} 580 6040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6260 0 0 {name=MNK l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6230 0 1 {name=l295 lab=ncode}
C {lab_pin.sym} 80 6260 0 0 {name=l296 lab=ncode}
C {lab_pin.sym} 120 6290 0 1 {name=l297 lab=vss}
C {lab_pin.sym} 120 6260 0 1 {name=l298 lab=vss}
T {12 fixed units of 1u/2u, so the preset scales as 1/(12 + code) and doubles from code 16 to 0, as the regulated tail does} 160 6200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 6260 0 0 {name=MNK0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 6230 0 1 {name=l299 lab=k0}
C {lab_pin.sym} 1340 6260 0 0 {name=l300 lab=ncode}
C {lab_pin.sym} 1380 6290 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 1380 6260 0 1 {name=l302 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6420 0 0 {name=MNW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6390 0 1 {name=l303 lab=ncode}
C {lab_pin.sym} 80 6420 0 0 {name=l304 lab=trim0}
C {lab_pin.sym} 120 6450 0 1 {name=l305 lab=k0}
C {lab_pin.sym} 120 6420 0 1 {name=l306 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6420 0 0 {name=MNK1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6390 0 1 {name=l307 lab=k1}
C {lab_pin.sym} 500 6420 0 0 {name=l308 lab=ncode}
C {lab_pin.sym} 540 6450 0 1 {name=l309 lab=vss}
C {lab_pin.sym} 540 6420 0 1 {name=l310 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 6420 0 0 {name=MNW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 6390 0 1 {name=l311 lab=ncode}
C {lab_pin.sym} 920 6420 0 0 {name=l312 lab=trim1}
C {lab_pin.sym} 960 6450 0 1 {name=l313 lab=k1}
C {lab_pin.sym} 960 6420 0 1 {name=l314 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 6420 0 0 {name=MNK2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 6390 0 1 {name=l315 lab=k2}
C {lab_pin.sym} 1340 6420 0 0 {name=l316 lab=ncode}
C {lab_pin.sym} 1380 6450 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 1380 6420 0 1 {name=l318 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6580 0 0 {name=MNW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6550 0 1 {name=l319 lab=ncode}
C {lab_pin.sym} 80 6580 0 0 {name=l320 lab=trim2}
C {lab_pin.sym} 120 6610 0 1 {name=l321 lab=k2}
C {lab_pin.sym} 120 6580 0 1 {name=l322 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6580 0 0 {name=MNK3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6550 0 1 {name=l323 lab=k3}
C {lab_pin.sym} 500 6580 0 0 {name=l324 lab=ncode}
C {lab_pin.sym} 540 6610 0 1 {name=l325 lab=vss}
C {lab_pin.sym} 540 6580 0 1 {name=l326 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 6580 0 0 {name=MNW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 6550 0 1 {name=l327 lab=ncode}
C {lab_pin.sym} 920 6580 0 0 {name=l328 lab=trim3}
C {lab_pin.sym} 960 6610 0 1 {name=l329 lab=k3}
C {lab_pin.sym} 960 6580 0 1 {name=l330 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 6580 0 0 {name=MNK4 l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 6550 0 1 {name=l331 lab=k4}
C {lab_pin.sym} 1340 6580 0 0 {name=l332 lab=ncode}
C {lab_pin.sym} 1380 6610 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1380 6580 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6740 0 0 {name=MNW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6710 0 1 {name=l335 lab=ncode}
C {lab_pin.sym} 80 6740 0 0 {name=l336 lab=trim4}
C {lab_pin.sym} 120 6770 0 1 {name=l337 lab=k4}
C {lab_pin.sym} 120 6740 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6740 0 0 {name=MNKP l=2u w=27u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6710 0 1 {name=l339 lab=pp}
C {lab_pin.sym} 500 6740 0 0 {name=l340 lab=ncode}
C {lab_pin.sym} 540 6770 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 540 6740 0 1 {name=l342 lab=vss}
T {9.6 uA at code 16} 580 6680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 6740 0 0 {name=MPPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 6770 0 1 {name=l343 lab=pp}
C {lab_pin.sym} 920 6740 0 0 {name=l344 lab=pp}
C {lab_pin.sym} 960 6710 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 960 6740 0 1 {name=l346 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 6740 0 0 {name=MPPE l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 6770 0 1 {name=l347 lab=pe}
C {lab_pin.sym} 1340 6740 0 0 {name=l348 lab=holdb}
C {lab_pin.sym} 1380 6710 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1380 6740 0 1 {name=l350 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 6900 0 0 {name=MPPM l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 6930 0 1 {name=l351 lab=vpre}
C {lab_pin.sym} 80 6900 0 0 {name=l352 lab=pp}
C {lab_pin.sym} 120 6870 0 1 {name=l353 lab=pe}
C {lab_pin.sym} 120 6900 0 1 {name=l354 lab=vdd}
T {33 uA at code 16, charges CI within the hold time} 160 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 6900 0 0 {name=MNVP l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 6870 0 1 {name=l355 lab=vpre}
C {lab_pin.sym} 920 6900 0 0 {name=l356 lab=vpre}
C {lab_pin.sym} 960 6930 0 1 {name=l357 lab=svr}
C {lab_pin.sym} 960 6900 0 1 {name=l358 lab=vss}
T {four MNV, near MNV's current density} 1000 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 7060 0 0 {name=RVP w=0.5u l=0.6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 7030 0 1 {name=l359 lab=svr}
C {lab_pin.sym} 100 7090 0 1 {name=l360 lab=svt}
T {0.3 kOhm} 160 7000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7060 0 0 {name=MNVT l=0.75u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7030 0 1 {name=l361 lab=svt}
C {lab_pin.sym} 500 7060 0 0 {name=l362 lab=vdd}
C {lab_pin.sym} 540 7090 0 1 {name=l363 lab=vss}
C {lab_pin.sym} 540 7060 0 1 {name=l364 lab=vss}
T {triode, about 3 kOhm at tt, so the preset sits over the drawn core's regulated tail at slow} 580 7000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7220 0 0 {name=MNPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 7190 0 1 {name=l365 lab=vint}
C {lab_pin.sym} 80 7220 0 0 {name=l366 lab=hold}
C {lab_pin.sym} 120 7250 0 1 {name=l367 lab=vpre}
C {lab_pin.sym} 120 7220 0 1 {name=l368 lab=vss}
T {wide, vint sits mid-rail where both halves conduct weakly at cold} 160 7160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 7220 0 0 {name=MPPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 7250 0 1 {name=l369 lab=vint}
C {lab_pin.sym} 920 7220 0 0 {name=l370 lab=holdb}
C {lab_pin.sym} 960 7190 0 1 {name=l371 lab=vpre}
C {lab_pin.sym} 960 7220 0 1 {name=l372 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 7220 0 0 {name=MNPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 7190 0 1 {name=l373 lab=vctl}
C {lab_pin.sym} 1340 7220 0 0 {name=l374 lab=hold}
C {lab_pin.sym} 1380 7250 0 1 {name=l375 lab=vpre}
C {lab_pin.sym} 1380 7220 0 1 {name=l376 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7380 0 0 {name=MPPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 7410 0 1 {name=l377 lab=vctl}
C {lab_pin.sym} 80 7380 0 0 {name=l378 lab=holdb}
C {lab_pin.sym} 120 7350 0 1 {name=l379 lab=vpre}
C {lab_pin.sym} 120 7380 0 1 {name=l380 lab=vdd}
T {tail drive, set by vctl alone so that an iref step does not reach the tail} 0 7540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 7640 0 0 {name=MNV l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 7610 0 1 {name=l381 lab=s}
C {lab_pin.sym} 80 7640 0 0 {name=l382 lab=vctl}
C {lab_pin.sym} 120 7670 0 1 {name=l383 lab=sv}
C {lab_pin.sym} 120 7640 0 1 {name=l384 lab=vss}
T {7 to 10 uA at the preset, 5 to 8.5 uA at regulation} 160 7580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 7640 0 0 {name=RV w=0.5u l=19.2u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 7610 0 1 {name=l385 lab=sv}
C {lab_pin.sym} 940 7670 0 1 {name=l386 lab=vss}
T {10 kOhm} 1000 7580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 7640 0 0 {name=MPSD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 7670 0 1 {name=l387 lab=s}
C {lab_pin.sym} 1340 7640 0 0 {name=l388 lab=s}
C {lab_pin.sym} 1380 7610 0 1 {name=l389 lab=vdd}
C {lab_pin.sym} 1380 7640 0 1 {name=l390 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 7800 0 0 {name=CS model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 7770 0 1 {name=l391 lab=s}
C {lab_pin.sym} 100 7830 0 1 {name=l392 lab=vdd}
T {1 pF} 160 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 7800 0 0 {name=MPSC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 7830 0 1 {name=l393 lab=vtail}
C {lab_pin.sym} 500 7800 0 0 {name=l394 lab=s}
C {lab_pin.sym} 540 7770 0 1 {name=l395 lab=vdd}
C {lab_pin.sym} 540 7800 0 1 {name=l396 lab=vdd}
T {1:2 into the master} 580 7740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 7800 0 0 {name=MNTM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 7770 0 1 {name=l397 lab=vtail}
C {lab_pin.sym} 920 7800 0 0 {name=l398 lab=vtail}
C {lab_pin.sym} 960 7830 0 1 {name=l399 lab=vss}
C {lab_pin.sym} 960 7800 0 1 {name=l400 lab=vss}
T {tail master, one tail unit} 1000 7740 0 0 0.2 0.2 {}
T {rails while en is low} 0 7960 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 8060 0 0 {name=MNX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 8030 0 1 {name=l401 lab=vr}
C {lab_pin.sym} 80 8060 0 0 {name=l402 lab=enb}
C {lab_pin.sym} 120 8090 0 1 {name=l403 lab=vss}
C {lab_pin.sym} 120 8060 0 1 {name=l404 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 8060 0 0 {name=MNX16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 8030 0 1 {name=l405 lab=ism}
C {lab_pin.sym} 500 8060 0 0 {name=l406 lab=enb}
C {lab_pin.sym} 540 8090 0 1 {name=l407 lab=vss}
C {lab_pin.sym} 540 8060 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 8060 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 8030 0 1 {name=l409 lab=pt}
C {lab_pin.sym} 920 8060 0 0 {name=l410 lab=enb}
C {lab_pin.sym} 960 8090 0 1 {name=l411 lab=vss}
C {lab_pin.sym} 960 8060 0 1 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 8060 0 0 {name=MPX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 8090 0 1 {name=l413 lab=vt}
C {lab_pin.sym} 1340 8060 0 0 {name=l414 lab=en}
C {lab_pin.sym} 1380 8030 0 1 {name=l415 lab=vdd}
C {lab_pin.sym} 1380 8060 0 1 {name=l416 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 8220 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 8190 0 1 {name=l417 lab=pcs}
C {lab_pin.sym} 80 8220 0 0 {name=l418 lab=enb}
C {lab_pin.sym} 120 8250 0 1 {name=l419 lab=vss}
C {lab_pin.sym} 120 8220 0 1 {name=l420 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 8220 0 0 {name=MNX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 8190 0 1 {name=l421 lab=dnm}
C {lab_pin.sym} 500 8220 0 0 {name=l422 lab=enb}
C {lab_pin.sym} 540 8250 0 1 {name=l423 lab=vss}
C {lab_pin.sym} 540 8220 0 1 {name=l424 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 8220 0 0 {name=MPX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 8250 0 1 {name=l425 lab=ncs}
C {lab_pin.sym} 920 8220 0 0 {name=l426 lab=en}
C {lab_pin.sym} 960 8190 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 960 8220 0 1 {name=l428 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 8220 0 0 {name=MPX7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 8250 0 1 {name=l429 lab=dpm}
C {lab_pin.sym} 1340 8220 0 0 {name=l430 lab=en}
C {lab_pin.sym} 1380 8190 0 1 {name=l431 lab=vdd}
C {lab_pin.sym} 1380 8220 0 1 {name=l432 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 8380 0 0 {name=MPX14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 8410 0 1 {name=l433 lab=dpd}
C {lab_pin.sym} 80 8380 0 0 {name=l434 lab=en}
C {lab_pin.sym} 120 8350 0 1 {name=l435 lab=vdd}
C {lab_pin.sym} 120 8380 0 1 {name=l436 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 8380 0 0 {name=MNX15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 8350 0 1 {name=l437 lab=dnu}
C {lab_pin.sym} 500 8380 0 0 {name=l438 lab=enb}
C {lab_pin.sym} 540 8410 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 540 8380 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 8380 0 0 {name=MNX8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 8350 0 1 {name=l441 lab=vpre}
C {lab_pin.sym} 920 8380 0 0 {name=l442 lab=enb}
C {lab_pin.sym} 960 8410 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 960 8380 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 8380 0 0 {name=MNX9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 8350 0 1 {name=l445 lab=ncode}
C {lab_pin.sym} 1340 8380 0 0 {name=l446 lab=enb}
C {lab_pin.sym} 1380 8410 0 1 {name=l447 lab=vss}
C {lab_pin.sym} 1380 8380 0 1 {name=l448 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 8540 0 0 {name=MPX10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 8570 0 1 {name=l449 lab=s}
C {lab_pin.sym} 80 8540 0 0 {name=l450 lab=en}
C {lab_pin.sym} 120 8510 0 1 {name=l451 lab=vdd}
C {lab_pin.sym} 120 8540 0 1 {name=l452 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 8540 0 0 {name=MPX11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 8570 0 1 {name=l453 lab=pp}
C {lab_pin.sym} 500 8540 0 0 {name=l454 lab=en}
C {lab_pin.sym} 540 8510 0 1 {name=l455 lab=vdd}
C {lab_pin.sym} 540 8540 0 1 {name=l456 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 8540 0 0 {name=MNX12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 8510 0 1 {name=l457 lab=vtail}
C {lab_pin.sym} 920 8540 0 0 {name=l458 lab=enb}
C {lab_pin.sym} 960 8570 0 1 {name=l459 lab=vss}
C {lab_pin.sym} 960 8540 0 1 {name=l460 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 8540 0 0 {name=MNX13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 8510 0 1 {name=l461 lab=rep2}
C {lab_pin.sym} 1340 8540 0 0 {name=l462 lab=enb}
C {lab_pin.sym} 1380 8570 0 1 {name=l463 lab=vss}
C {lab_pin.sym} 1380 8540 0 1 {name=l464 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 8700 0 0 {name=MNX17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 8670 0 1 {name=l465 lab=qb}
C {lab_pin.sym} 80 8700 0 0 {name=l466 lab=enb}
C {lab_pin.sym} 120 8730 0 1 {name=l467 lab=vss}
C {lab_pin.sym} 120 8700 0 1 {name=l468 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 8700 0 0 {name=MPX18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 8730 0 1 {name=l469 lab=qp}
C {lab_pin.sym} 500 8700 0 0 {name=l470 lab=en}
C {lab_pin.sym} 540 8670 0 1 {name=l471 lab=vdd}
C {lab_pin.sym} 540 8700 0 1 {name=l472 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 8700 0 0 {name=MNX19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 8670 0 1 {name=l473 lab=qn}
C {lab_pin.sym} 920 8700 0 0 {name=l474 lab=enb}
C {lab_pin.sym} 960 8730 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 960 8700 0 1 {name=l476 lab=vss}
