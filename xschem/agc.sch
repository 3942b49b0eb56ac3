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
T {0.5 pF} 160 940 0 0 0.2 0.2 {}
T {replica load} 0 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 1260 0 0 {name=RD w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1230 0 1 {name=l67 lab=rep1}
C {lab_pin.sym} 100 1290 0 1 {name=l68 lab=vr}
T {16 kOhm, +-200 mV at regulation} 160 1200 0 0 0.2 0.2 {}
T {threshold levels from iref, 0.1 V on each side} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1520 0 0 {name=MPIT l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l69 lab=gp}
C {lab_pin.sym} 80 1520 0 0 {name=l70 lab=pref}
C {lab_pin.sym} 120 1490 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 120 1520 0 1 {name=l72 lab=vdd}
T {3.1 uA} 160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1520 0 0 {name=MPIS l=2u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1550 0 1 {name=l73 lab=ism}
C {lab_pin.sym} 500 1520 0 0 {name=l74 lab=pref}
C {lab_pin.sym} 540 1490 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 540 1520 0 1 {name=l76 lab=vdd}
T {as MPIT} 580 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1520 0 0 {name=MNID l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1490 0 1 {name=l77 lab=ism}
C {lab_pin.sym} 920 1520 0 0 {name=l78 lab=ism}
C {lab_pin.sym} 960 1550 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 960 1520 0 1 {name=l80 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1680 0 0 {name=RTP1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1650 0 1 {name=l81 lab=gp}
C {lab_pin.sym} 100 1710 0 1 {name=l82 lab=tp1}
T {two RD units, so rppd cancels} 160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1680 0 0 {name=RTP2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1650 0 1 {name=l83 lab=tp1}
C {lab_pin.sym} 940 1710 0 1 {name=l84 lab=vrf}
C {sg13g2_pr/rppd.sym} 1360 1680 0 0 {name=RTN1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1650 0 1 {name=l85 lab=vrf}
C {lab_pin.sym} 1360 1710 0 1 {name=l86 lab=tn1}
C {sg13g2_pr/rppd.sym} 100 1840 0 0 {name=RTN2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1810 0 1 {name=l87 lab=tn1}
C {lab_pin.sym} 100 1870 0 1 {name=l88 lab=gv}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1840 0 0 {name=MNIT l=2u w=2.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l89 lab=gv}
C {lab_pin.sym} 500 1840 0 0 {name=l90 lab=ism}
C {lab_pin.sym} 540 1870 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 540 1840 0 1 {name=l92 lab=vss}
T {a copy of MPIT, so next to nothing is left to flow through RF} 580 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1840 0 0 {name=CGP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1810 0 1 {name=l93 lab=gp}
C {lab_pin.sym} 1360 1870 0 1 {name=l94 lab=vss}
T {0.25 pF} 1420 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2000 0 0 {name=CGV model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1970 0 1 {name=l95 lab=gv}
C {lab_pin.sym} 100 2030 0 1 {name=l96 lab=vss}
T {peak hold and its reference follower} 0 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2260 0 0 {name=MNPK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2230 0 1 {name=l97 lab=dpk}
C {lab_pin.sym} 80 2260 0 0 {name=l98 lab=rep1}
C {lab_pin.sym} 120 2290 0 1 {name=l99 lab=pk}
C {lab_pin.sym} 120 2260 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2260 0 0 {name=MPPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2290 0 1 {name=l101 lab=dpk}
C {lab_pin.sym} 500 2260 0 0 {name=l102 lab=hold}
C {lab_pin.sym} 540 2230 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 540 2260 0 1 {name=l104 lab=vdd}
T {off during hold, so the clamp holds} 580 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2260 0 0 {name=MNPB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2230 0 1 {name=l105 lab=pk}
C {lab_pin.sym} 1340 2260 0 0 {name=l106 lab=nref}
C {lab_pin.sym} 1380 2290 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 1380 2260 0 1 {name=l108 lab=vss}
T {1 uA bleed} 1420 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2420 0 0 {name=CPK model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2390 0 1 {name=l109 lab=pk}
C {lab_pin.sym} 100 2450 0 1 {name=l110 lab=vss}
T {1 pF, droops 50 mV a cycle but follows a falling envelope at 1 V/us} 160 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2420 0 0 {name=MNPR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2390 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 920 2420 0 0 {name=l112 lab=gp}
C {lab_pin.sym} 960 2450 0 1 {name=l113 lab=pt}
C {lab_pin.sym} 960 2420 0 1 {name=l114 lab=vss}
T {as MNPK} 1000 2360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2420 0 0 {name=MNPT l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2390 0 1 {name=l115 lab=pt}
C {lab_pin.sym} 1340 2420 0 0 {name=l116 lab=nref}
C {lab_pin.sym} 1380 2450 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 1380 2420 0 1 {name=l118 lab=vss}
T {as MNPB} 1420 2360 0 0 0.2 0.2 {}
T {valley hold and its reference follower} 0 2580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2680 0 0 {name=MPVL l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l119 lab=dvl}
C {lab_pin.sym} 80 2680 0 0 {name=l120 lab=rep1}
C {lab_pin.sym} 120 2650 0 1 {name=l121 lab=vl}
C {lab_pin.sym} 120 2680 0 1 {name=l122 lab=vl}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2680 0 0 {name=MNVL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2650 0 1 {name=l123 lab=dvl}
C {lab_pin.sym} 500 2680 0 0 {name=l124 lab=holdb}
C {lab_pin.sym} 540 2710 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 540 2680 0 1 {name=l126 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2680 0 0 {name=MPVB l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2710 0 1 {name=l127 lab=vl}
C {lab_pin.sym} 920 2680 0 0 {name=l128 lab=pref}
C {lab_pin.sym} 960 2650 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 960 2680 0 1 {name=l130 lab=vdd}
T {1 uA bleed} 1000 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 2680 0 0 {name=CVL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 2650 0 1 {name=l131 lab=vl}
C {lab_pin.sym} 1360 2710 0 1 {name=l132 lab=vss}
T {1 pF} 1420 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2840 0 0 {name=MPVR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2870 0 1 {name=l133 lab=dvr}
C {lab_pin.sym} 80 2840 0 0 {name=l134 lab=gv}
C {lab_pin.sym} 120 2810 0 1 {name=l135 lab=vt}
C {lab_pin.sym} 120 2840 0 1 {name=l136 lab=vt}
T {as MPVL, own well at the source} 160 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2840 0 0 {name=MNVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2810 0 1 {name=l137 lab=dvr}
C {lab_pin.sym} 920 2840 0 0 {name=l138 lab=en}
C {lab_pin.sym} 960 2870 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 960 2840 0 1 {name=l140 lab=vss}
T {stops the pulled-up vt from leaking while en is low} 1000 2780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3000 0 0 {name=MPVT l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3030 0 1 {name=l141 lab=vt}
C {lab_pin.sym} 80 3000 0 0 {name=l142 lab=pref}
C {lab_pin.sym} 120 2970 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 120 3000 0 1 {name=l144 lab=vdd}
T {as MPVB} 160 2940 0 0 0.2 0.2 {}
T {hold capacitors sit at the threshold levels during hold} 0 3160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3260 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3230 0 1 {name=l145 lab=pk}
C {lab_pin.sym} 80 3260 0 0 {name=l146 lab=hold}
C {lab_pin.sym} 120 3290 0 1 {name=l147 lab=pt}
C {lab_pin.sym} 120 3260 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3260 0 0 {name=MNCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3230 0 1 {name=l149 lab=vl}
C {lab_pin.sym} 500 3260 0 0 {name=l150 lab=hold}
C {lab_pin.sym} 540 3290 0 1 {name=l151 lab=vt}
C {lab_pin.sym} 540 3260 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3260 0 0 {name=MPCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3290 0 1 {name=l153 lab=vl}
C {lab_pin.sym} 920 3260 0 0 {name=l154 lab=holdb}
C {lab_pin.sym} 960 3230 0 1 {name=l155 lab=vt}
C {lab_pin.sym} 960 3260 0 1 {name=l156 lab=vdd}
T {difference amplifier, PMOS pair on the peak side, NMOS pair on the valley side} 0 3420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3520 0 0 {name=MPQT l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3550 0 1 {name=l157 lab=pcs}
C {lab_pin.sym} 80 3520 0 0 {name=l158 lab=pref}
C {lab_pin.sym} 120 3490 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 120 3520 0 1 {name=l160 lab=vdd}
T {0.15 uA, sets the loop gain} 160 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3520 0 0 {name=MPQ1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3550 0 1 {name=l161 lab=dnu}
C {lab_pin.sym} 500 3520 0 0 {name=l162 lab=pk}
C {lab_pin.sym} 540 3490 0 1 {name=l163 lab=pcs}
C {lab_pin.sym} 540 3520 0 1 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3520 0 0 {name=MPQ2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3550 0 1 {name=l165 lab=dnm}
C {lab_pin.sym} 920 3520 0 0 {name=l166 lab=pt}
C {lab_pin.sym} 960 3490 0 1 {name=l167 lab=pcs}
C {lab_pin.sym} 960 3520 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3520 0 0 {name=MNQT l=8u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3490 0 1 {name=l169 lab=ncs}
C {lab_pin.sym} 1340 3520 0 0 {name=l170 lab=nref}
C {lab_pin.sym} 1380 3550 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1380 3520 0 1 {name=l172 lab=vss}
T {0.15 uA} 1420 3460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3680 0 0 {name=MNQ1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3650 0 1 {name=l173 lab=dpm}
C {lab_pin.sym} 80 3680 0 0 {name=l174 lab=vl}
C {lab_pin.sym} 120 3710 0 1 {name=l175 lab=ncs}
C {lab_pin.sym} 120 3680 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3680 0 0 {name=MNQ2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3650 0 1 {name=l177 lab=dpd}
C {lab_pin.sym} 500 3680 0 0 {name=l178 lab=vt}
C {lab_pin.sym} 540 3710 0 1 {name=l179 lab=ncs}
C {lab_pin.sym} 540 3680 0 1 {name=l180 lab=vss}
T {up and down currents summed crosswise, so vctl swings rail to rail} 0 3840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3940 0 0 {name=MNU1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3910 0 1 {name=l181 lab=dnu}
C {lab_pin.sym} 80 3940 0 0 {name=l182 lab=dnu}
C {lab_pin.sym} 120 3970 0 1 {name=l183 lab=vss}
C {lab_pin.sym} 120 3940 0 1 {name=l184 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 3940 0 0 {name=MNU2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 3910 0 1 {name=l185 lab=dpm}
C {lab_pin.sym} 500 3940 0 0 {name=l186 lab=dnu}
C {lab_pin.sym} 540 3970 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 540 3940 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3940 0 0 {name=MPW1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3970 0 1 {name=l189 lab=dpd}
C {lab_pin.sym} 920 3940 0 0 {name=l190 lab=dpd}
C {lab_pin.sym} 960 3910 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 960 3940 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 3940 0 0 {name=MPW2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 3970 0 1 {name=l193 lab=dnm}
C {lab_pin.sym} 1340 3940 0 0 {name=l194 lab=dpd}
C {lab_pin.sym} 1380 3910 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 1380 3940 0 1 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4100 0 0 {name=MPM1 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4130 0 1 {name=l197 lab=dpm}
C {lab_pin.sym} 80 4100 0 0 {name=l198 lab=dpm}
C {lab_pin.sym} 120 4070 0 1 {name=l199 lab=vdd}
C {lab_pin.sym} 120 4100 0 1 {name=l200 lab=vdd}
T {MNQ1 still needs drain headroom when vl sits near vdd at zero amplitude} 160 4040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 4100 0 0 {name=MPM2 l=0.5u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 4130 0 1 {name=l201 lab=vctl}
C {lab_pin.sym} 920 4100 0 0 {name=l202 lab=dpm}
C {lab_pin.sym} 960 4070 0 1 {name=l203 lab=vdd}
C {lab_pin.sym} 960 4100 0 1 {name=l204 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 4100 0 0 {name=MNM1 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4070 0 1 {name=l205 lab=dnm}
C {lab_pin.sym} 1340 4100 0 0 {name=l206 lab=dnm}
C {lab_pin.sym} 1380 4130 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1380 4100 0 1 {name=l208 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4260 0 0 {name=MNM2 l=0.5u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4230 0 1 {name=l209 lab=vctl}
C {lab_pin.sym} 80 4260 0 0 {name=l210 lab=dnm}
C {lab_pin.sym} 120 4290 0 1 {name=l211 lab=vss}
C {lab_pin.sym} 120 4260 0 1 {name=l212 lab=vss}
T {PI filter} 0 4420 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 4520 0 0 {name=RZ w=0.5u l=192u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4490 0 1 {name=l213 lab=vctl}
C {lab_pin.sym} 100 4550 0 1 {name=l214 lab=vint}
T {100 kOhm} 160 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 4520 0 0 {name=CI model=cap_cmim w=40.8u l=40.8u m=1 spiceprefix=X}
C {lab_pin.sym} 520 4490 0 1 {name=l215 lab=vint}
C {lab_pin.sym} 520 4550 0 1 {name=l216 lab=vss}
T {2.5 pF, zero at 0.64 MHz} 580 4460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 4520 0 0 {name=CP model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 940 4490 0 1 {name=l217 lab=vctl}
C {lab_pin.sym} 940 4550 0 1 {name=l218 lab=vss}
T {0.4 pF, ripple pole at 4 MHz} 1000 4460 0 0 0.2 0.2 {}
T {fast attack} 0 4680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4780 0 0 {name=MPF l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4810 0 1 {name=l219 lab=rep2}
C {lab_pin.sym} 80 4780 0 0 {name=l220 lab=pref}
C {lab_pin.sym} 120 4750 0 1 {name=l221 lab=vdd}
C {lab_pin.sym} 120 4780 0 1 {name=l222 lab=vdd}
T {17.5 uA, 1.4 times the regulated replica peak} 160 4720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 4780 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 4810 0 1 {name=l223 lab=dn2}
C {lab_pin.sym} 920 4780 0 0 {name=l224 lab=rep2}
C {lab_pin.sym} 960 4750 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 960 4780 0 1 {name=l226 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 4780 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4750 0 1 {name=l227 lab=dn2}
C {lab_pin.sym} 1340 4780 0 0 {name=l228 lab=rep2}
C {lab_pin.sym} 1380 4810 0 1 {name=l229 lab=vss}
C {lab_pin.sym} 1380 4780 0 1 {name=l230 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4940 0 0 {name=MNFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4910 0 1 {name=l231 lab=vint}
C {lab_pin.sym} 80 4940 0 0 {name=l232 lab=dn2}
C {lab_pin.sym} 120 4970 0 1 {name=l233 lab=fa}
C {lab_pin.sym} 120 4940 0 1 {name=l234 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4940 0 0 {name=MNFS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4910 0 1 {name=l235 lab=fa}
C {lab_pin.sym} 500 4940 0 0 {name=l236 lab=nref}
C {lab_pin.sym} 540 4970 0 1 {name=l237 lab=vss}
C {lab_pin.sym} 540 4940 0 1 {name=l238 lab=vss}
T {2.5 uA, a stronger pull ran the loop into a limit cycle} 580 4880 0 0 0.2 0.2 {}
T {preset} 0 5100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5200 0 0 {name=MPPR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5230 0 1 {name=l239 lab=vpre}
C {lab_pin.sym} 80 5200 0 0 {name=l240 lab=pref}
C {lab_pin.sym} 120 5170 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 120 5200 0 1 {name=l242 lab=vdd}
T {20 uA, charges CI within the hold time} 160 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 5200 0 0 {name=RPR w=0.5u l=24u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 5170 0 1 {name=l243 lab=vpre}
C {lab_pin.sym} 940 5230 0 1 {name=l244 lab=vpd}
T {12.5 kOhm} 1000 5140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5200 0 0 {name=MNPD l=1u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5170 0 1 {name=l245 lab=vpd}
C {lab_pin.sym} 1340 5200 0 0 {name=l246 lab=vpd}
C {lab_pin.sym} 1380 5230 0 1 {name=l247 lab=vss}
C {lab_pin.sym} 1380 5200 0 1 {name=l248 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5360 0 0 {name=MNPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5330 0 1 {name=l249 lab=vint}
C {lab_pin.sym} 80 5360 0 0 {name=l250 lab=hold}
C {lab_pin.sym} 120 5390 0 1 {name=l251 lab=vpre}
C {lab_pin.sym} 120 5360 0 1 {name=l252 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 5360 0 0 {name=MPPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 5390 0 1 {name=l253 lab=vint}
C {lab_pin.sym} 500 5360 0 0 {name=l254 lab=holdb}
C {lab_pin.sym} 540 5330 0 1 {name=l255 lab=vpre}
C {lab_pin.sym} 540 5360 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5360 0 0 {name=MNPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5330 0 1 {name=l257 lab=vctl}
C {lab_pin.sym} 920 5360 0 0 {name=l258 lab=hold}
C {lab_pin.sym} 960 5390 0 1 {name=l259 lab=vpre}
C {lab_pin.sym} 960 5360 0 1 {name=l260 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 5360 0 0 {name=MPPC l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 5390 0 1 {name=l261 lab=vctl}
C {lab_pin.sym} 1340 5360 0 0 {name=l262 lab=holdb}
C {lab_pin.sym} 1380 5330 0 1 {name=l263 lab=vpre}
C {lab_pin.sym} 1380 5360 0 1 {name=l264 lab=vdd}
T {trim line, current scales as 1/(24 + code) like 1/R} 0 5520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5620 0 0 {name=MPK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5650 0 1 {name=l265 lab=ncode}
C {lab_pin.sym} 80 5620 0 0 {name=l266 lab=pref}
C {lab_pin.sym} 120 5590 0 1 {name=l267 lab=vdd}
C {lab_pin.sym} 120 5620 0 1 {name=l268 lab=vdd}
T {5 uA} 160 5560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5620 0 0 {name=MNK l=2u w=24u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5590 0 1 {name=l269 lab=ncode}
C {lab_pin.sym} 500 5620 0 0 {name=l270 lab=ncode}
C {lab_pin.sym} 540 5650 0 1 {name=l271 lab=vss}
C {lab_pin.sym} 540 5620 0 1 {name=l272 lab=vss}
T {24 fixed units of 1u/2u} 580 5560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5620 0 0 {name=MNK0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5590 0 1 {name=l273 lab=k0}
C {lab_pin.sym} 920 5620 0 0 {name=l274 lab=ncode}
C {lab_pin.sym} 960 5650 0 1 {name=l275 lab=vss}
C {lab_pin.sym} 960 5620 0 1 {name=l276 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5620 0 0 {name=MNW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5590 0 1 {name=l277 lab=ncode}
C {lab_pin.sym} 1340 5620 0 0 {name=l278 lab=trim0}
C {lab_pin.sym} 1380 5650 0 1 {name=l279 lab=k0}
C {lab_pin.sym} 1380 5620 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5780 0 0 {name=MNK1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5750 0 1 {name=l281 lab=k1}
C {lab_pin.sym} 80 5780 0 0 {name=l282 lab=ncode}
C {lab_pin.sym} 120 5810 0 1 {name=l283 lab=vss}
C {lab_pin.sym} 120 5780 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5780 0 0 {name=MNW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5750 0 1 {name=l285 lab=ncode}
C {lab_pin.sym} 500 5780 0 0 {name=l286 lab=trim1}
C {lab_pin.sym} 540 5810 0 1 {name=l287 lab=k1}
C {lab_pin.sym} 540 5780 0 1 {name=l288 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5780 0 0 {name=MNK2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5750 0 1 {name=l289 lab=k2}
C {lab_pin.sym} 920 5780 0 0 {name=l290 lab=ncode}
C {lab_pin.sym} 960 5810 0 1 {name=l291 lab=vss}
C {lab_pin.sym} 960 5780 0 1 {name=l292 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5780 0 0 {name=MNW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5750 0 1 {name=l293 lab=ncode}
C {lab_pin.sym} 1340 5780 0 0 {name=l294 lab=trim2}
C {lab_pin.sym} 1380 5810 0 1 {name=l295 lab=k2}
C {lab_pin.sym} 1380 5780 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5940 0 0 {name=MNK3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5910 0 1 {name=l297 lab=k3}
C {lab_pin.sym} 80 5940 0 0 {name=l298 lab=ncode}
C {lab_pin.sym} 120 5970 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 120 5940 0 1 {name=l300 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5940 0 0 {name=MNW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5910 0 1 {name=l301 lab=ncode}
C {lab_pin.sym} 500 5940 0 0 {name=l302 lab=trim3}
C {lab_pin.sym} 540 5970 0 1 {name=l303 lab=k3}
C {lab_pin.sym} 540 5940 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5940 0 0 {name=MNK4 l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5910 0 1 {name=l305 lab=k4}
C {lab_pin.sym} 920 5940 0 0 {name=l306 lab=ncode}
C {lab_pin.sym} 960 5970 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 960 5940 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5940 0 0 {name=MNW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5910 0 1 {name=l309 lab=ncode}
C {lab_pin.sym} 1340 5940 0 0 {name=l310 lab=trim4}
C {lab_pin.sym} 1380 5970 0 1 {name=l311 lab=k4}
C {lab_pin.sym} 1380 5940 0 1 {name=l312 lab=vss}
T {tail steering} 0 6100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6200 0 0 {name=MNB l=2u w=30u ng=30 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6170 0 1 {name=l313 lab=s}
C {lab_pin.sym} 80 6200 0 0 {name=l314 lab=ncode}
C {lab_pin.sym} 120 6230 0 1 {name=l315 lab=vss}
C {lab_pin.sym} 120 6200 0 1 {name=l316 lab=vss}
T {base, 3.75 uA at code 16} 160 6140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6200 0 0 {name=MNSA l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6170 0 1 {name=l317 lab=s}
C {lab_pin.sym} 500 6200 0 0 {name=l318 lab=vctl}
C {lab_pin.sym} 540 6230 0 1 {name=l319 lab=st}
C {lab_pin.sym} 540 6200 0 1 {name=l320 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 6200 0 0 {name=MNSB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 6170 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 920 6200 0 0 {name=l322 lab=vpre}
C {lab_pin.sym} 960 6230 0 1 {name=l323 lab=st}
C {lab_pin.sym} 960 6200 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6360 0 0 {name=MNST l=2u w=80u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6330 0 1 {name=l325 lab=st}
C {lab_pin.sym} 80 6360 0 0 {name=l326 lab=ncode}
C {lab_pin.sym} 120 6390 0 1 {name=l327 lab=vss}
C {lab_pin.sym} 120 6360 0 1 {name=l328 lab=vss}
T {10 uA steering range at code 16} 160 6300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 6360 0 0 {name=MPSD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 6390 0 1 {name=l329 lab=s}
C {lab_pin.sym} 920 6360 0 0 {name=l330 lab=s}
C {lab_pin.sym} 960 6330 0 1 {name=l331 lab=vdd}
C {lab_pin.sym} 960 6360 0 1 {name=l332 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 100 6520 0 0 {name=CS model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 6490 0 1 {name=l333 lab=s}
C {lab_pin.sym} 100 6550 0 1 {name=l334 lab=vdd}
T {1 pF, second pole on the 2 f0 ripple} 160 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 6520 0 0 {name=MPSC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 6550 0 1 {name=l335 lab=vtail}
C {lab_pin.sym} 920 6520 0 0 {name=l336 lab=s}
C {lab_pin.sym} 960 6490 0 1 {name=l337 lab=vdd}
C {lab_pin.sym} 960 6520 0 1 {name=l338 lab=vdd}
T {1:2 into the master} 1000 6460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 6520 0 0 {name=MNTM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 6490 0 1 {name=l339 lab=vtail}
C {lab_pin.sym} 1340 6520 0 0 {name=l340 lab=vtail}
C {lab_pin.sym} 1380 6550 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 1380 6520 0 1 {name=l342 lab=vss}
T {tail master, one tail unit} 1420 6460 0 0 0.2 0.2 {}
T {rails while en is low} 0 6680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6780 0 0 {name=MNX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6750 0 1 {name=l343 lab=vr}
C {lab_pin.sym} 80 6780 0 0 {name=l344 lab=enb}
C {lab_pin.sym} 120 6810 0 1 {name=l345 lab=vss}
C {lab_pin.sym} 120 6780 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6780 0 0 {name=MNX16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6750 0 1 {name=l347 lab=ism}
C {lab_pin.sym} 500 6780 0 0 {name=l348 lab=enb}
C {lab_pin.sym} 540 6810 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 540 6780 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 6780 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 6750 0 1 {name=l351 lab=pt}
C {lab_pin.sym} 920 6780 0 0 {name=l352 lab=enb}
C {lab_pin.sym} 960 6810 0 1 {name=l353 lab=vss}
C {lab_pin.sym} 960 6780 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 6780 0 0 {name=MPX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 6810 0 1 {name=l355 lab=vt}
C {lab_pin.sym} 1340 6780 0 0 {name=l356 lab=en}
C {lab_pin.sym} 1380 6750 0 1 {name=l357 lab=vdd}
C {lab_pin.sym} 1380 6780 0 1 {name=l358 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 6940 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 6910 0 1 {name=l359 lab=pcs}
C {lab_pin.sym} 80 6940 0 0 {name=l360 lab=enb}
C {lab_pin.sym} 120 6970 0 1 {name=l361 lab=vss}
C {lab_pin.sym} 120 6940 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 6940 0 0 {name=MNX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 6910 0 1 {name=l363 lab=dnm}
C {lab_pin.sym} 500 6940 0 0 {name=l364 lab=enb}
C {lab_pin.sym} 540 6970 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 540 6940 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 6940 0 0 {name=MPX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 6970 0 1 {name=l367 lab=ncs}
C {lab_pin.sym} 920 6940 0 0 {name=l368 lab=en}
C {lab_pin.sym} 960 6910 0 1 {name=l369 lab=vdd}
C {lab_pin.sym} 960 6940 0 1 {name=l370 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 6940 0 0 {name=MPX7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 6970 0 1 {name=l371 lab=dpm}
C {lab_pin.sym} 1340 6940 0 0 {name=l372 lab=en}
C {lab_pin.sym} 1380 6910 0 1 {name=l373 lab=vdd}
C {lab_pin.sym} 1380 6940 0 1 {name=l374 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7100 0 0 {name=MPX14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 7130 0 1 {name=l375 lab=dpd}
C {lab_pin.sym} 80 7100 0 0 {name=l376 lab=en}
C {lab_pin.sym} 120 7070 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 120 7100 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7100 0 0 {name=MNX15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7070 0 1 {name=l379 lab=dnu}
C {lab_pin.sym} 500 7100 0 0 {name=l380 lab=enb}
C {lab_pin.sym} 540 7130 0 1 {name=l381 lab=vss}
C {lab_pin.sym} 540 7100 0 1 {name=l382 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 7100 0 0 {name=MNX8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 7070 0 1 {name=l383 lab=vpre}
C {lab_pin.sym} 920 7100 0 0 {name=l384 lab=enb}
C {lab_pin.sym} 960 7130 0 1 {name=l385 lab=vss}
C {lab_pin.sym} 960 7100 0 1 {name=l386 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 7100 0 0 {name=MNX9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 7070 0 1 {name=l387 lab=ncode}
C {lab_pin.sym} 1340 7100 0 0 {name=l388 lab=enb}
C {lab_pin.sym} 1380 7130 0 1 {name=l389 lab=vss}
C {lab_pin.sym} 1380 7100 0 1 {name=l390 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 7260 0 0 {name=MPX10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 7290 0 1 {name=l391 lab=s}
C {lab_pin.sym} 80 7260 0 0 {name=l392 lab=en}
C {lab_pin.sym} 120 7230 0 1 {name=l393 lab=vdd}
C {lab_pin.sym} 120 7260 0 1 {name=l394 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 7260 0 0 {name=MNX11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 7230 0 1 {name=l395 lab=st}
C {lab_pin.sym} 500 7260 0 0 {name=l396 lab=enb}
C {lab_pin.sym} 540 7290 0 1 {name=l397 lab=vss}
C {lab_pin.sym} 540 7260 0 1 {name=l398 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 7260 0 0 {name=MNX12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 7230 0 1 {name=l399 lab=vtail}
C {lab_pin.sym} 920 7260 0 0 {name=l400 lab=enb}
C {lab_pin.sym} 960 7290 0 1 {name=l401 lab=vss}
C {lab_pin.sym} 960 7260 0 1 {name=l402 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 7260 0 0 {name=MNX13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 7230 0 1 {name=l403 lab=rep2}
C {lab_pin.sym} 1340 7260 0 0 {name=l404 lab=enb}
C {lab_pin.sym} 1380 7290 0 1 {name=l405 lab=vss}
C {lab_pin.sym} 1380 7260 0 1 {name=l406 lab=vss}
