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
C {sg13g2_pr/sg13_lv_pmos.sym} 120 100 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 130 0 1 {name=l1 lab=hold}
C {lab_pin.sym} 100 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 140 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 100 0 1 {name=l4 lab=vdd}
T {NAND of en and delayed ready} 180 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 100 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 130 0 1 {name=l5 lab=hold}
C {lab_pin.sym} 940 100 0 0 {name=l6 lab=rdb2}
C {lab_pin.sym} 980 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 980 100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 100 0 0 {name=MNA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 70 0 1 {name=l9 lab=hold}
C {lab_pin.sym} 1360 100 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1400 130 0 1 {name=l11 lab=na}
C {lab_pin.sym} 1400 100 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 260 0 0 {name=MNA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 230 0 1 {name=l13 lab=na}
C {lab_pin.sym} 100 260 0 0 {name=l14 lab=rdb2}
C {lab_pin.sym} 140 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 140 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/rppd.sym} 540 260 0 0 {name=RRD w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 230 0 1 {name=l17 lab=ready}
C {lab_pin.sym} 540 290 0 1 {name=l18 lab=rdd}
T {200 kOhm} 600 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 260 0 0 {name=CRD model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 960 230 0 1 {name=l19 lab=rdd}
C {lab_pin.sym} 960 290 0 1 {name=l20 lab=vss}
T {1.5 pF, 300 ns for the references to settle before release} 1020 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 420 0 0 {name=MPD1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 450 0 1 {name=l21 lab=rdb1}
C {lab_pin.sym} 100 420 0 0 {name=l22 lab=rdd}
C {lab_pin.sym} 140 390 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 140 420 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 420 0 0 {name=MND1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 390 0 1 {name=l25 lab=rdb1}
C {lab_pin.sym} 520 420 0 0 {name=l26 lab=rdd}
C {lab_pin.sym} 560 450 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 560 420 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 420 0 0 {name=MPRI l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l29 lab=readyb}
C {lab_pin.sym} 940 420 0 0 {name=l30 lab=ready}
C {lab_pin.sym} 980 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 980 420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 420 0 0 {name=MNRI l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 390 0 1 {name=l33 lab=readyb}
C {lab_pin.sym} 1360 420 0 0 {name=l34 lab=ready}
C {lab_pin.sym} 1400 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1400 420 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 580 0 0 {name=MNRD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 550 0 1 {name=l37 lab=rdd}
C {lab_pin.sym} 100 580 0 0 {name=l38 lab=readyb}
C {lab_pin.sym} 140 610 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 140 580 0 1 {name=l40 lab=vss}
T {empties CRD within 7 ns whenever ready is low, so every en edge gets the whole delay} 180 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 580 0 0 {name=MPD2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 610 0 1 {name=l41 lab=rdb2}
C {lab_pin.sym} 1360 580 0 0 {name=l42 lab=rdb1}
C {lab_pin.sym} 1400 550 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1400 580 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 740 0 0 {name=MND2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 710 0 1 {name=l45 lab=rdb2}
C {lab_pin.sym} 100 740 0 0 {name=l46 lab=rdb1}
C {lab_pin.sym} 140 770 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 140 740 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 740 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 770 0 1 {name=l49 lab=holdb}
C {lab_pin.sym} 520 740 0 0 {name=l50 lab=hold}
C {lab_pin.sym} 560 710 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 560 740 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 740 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 710 0 1 {name=l53 lab=holdb}
C {lab_pin.sym} 940 740 0 0 {name=l54 lab=hold}
C {lab_pin.sym} 980 770 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 980 740 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 740 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 770 0 1 {name=l57 lab=enb}
C {lab_pin.sym} 1360 740 0 0 {name=l58 lab=en}
C {lab_pin.sym} 1400 710 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 1400 740 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 900 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 870 0 1 {name=l61 lab=enb}
C {lab_pin.sym} 100 900 0 0 {name=l62 lab=en}
C {lab_pin.sym} 140 930 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 140 900 0 1 {name=l64 lab=vss}
T {detector reference level} 0 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 1160 0 0 {name=MPR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 1190 0 1 {name=l65 lab=vr}
C {lab_pin.sym} 100 1160 0 0 {name=l66 lab=pref}
C {lab_pin.sym} 140 1130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 140 1160 0 1 {name=l68 lab=vdd}
T {5 uA} 180 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1160 0 0 {name=MNR l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1130 0 1 {name=l69 lab=vr}
C {lab_pin.sym} 520 1160 0 0 {name=l70 lab=vr}
C {lab_pin.sym} 560 1190 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 560 1160 0 1 {name=l72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 960 1160 0 0 {name=CR model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 1130 0 1 {name=l73 lab=vr}
C {lab_pin.sym} 960 1190 0 1 {name=l74 lab=vss}
T {2 pF} 1020 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1380 1160 0 0 {name=RF w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1380 1130 0 1 {name=l75 lab=rep1}
C {lab_pin.sym} 1380 1190 0 1 {name=l76 lab=vrf}
T {200 kOhm} 1440 1100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 1320 0 0 {name=CF model=cap_cmim w=18.3u l=18.3u m=1 spiceprefix=X}
C {lab_pin.sym} 120 1290 0 1 {name=l77 lab=vrf}
C {lab_pin.sym} 120 1350 0 1 {name=l78 lab=vss}
T {0.5 pF, so vrf follows the DC of rep1 within the first microsecond} 180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1320 0 0 {name=MNFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1290 0 1 {name=l79 lab=vrf}
C {lab_pin.sym} 940 1320 0 0 {name=l80 lab=hold}
C {lab_pin.sym} 980 1350 0 1 {name=l81 lab=rep1}
C {lab_pin.sym} 980 1320 0 1 {name=l82 lab=vss}
T {shorts RF during hold} 1020 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 1320 0 0 {name=MPFB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 1350 0 1 {name=l83 lab=vrf}
C {lab_pin.sym} 1360 1320 0 0 {name=l84 lab=holdb}
C {lab_pin.sym} 1400 1290 0 1 {name=l85 lab=rep1}
C {lab_pin.sym} 1400 1320 0 1 {name=l86 lab=vdd}
T {replica load} 0 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 1580 0 0 {name=RD w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1550 0 1 {name=l87 lab=rep1}
C {lab_pin.sym} 120 1610 0 1 {name=l88 lab=vr}
T {16 kOhm, +-200 mV at regulation} 180 1520 0 0 0.2 0.2 {}
T {threshold levels, 0.16 V on each side, from nref} 0 1740 0 0 0.3 0.3 {}
T {The threshold current comes from nref, not pref: the bias cell's pref copy has vdd less a PMOS Vsg on} 1720 1760 0 0 0.2 0.2 {}
T {its drain and reads 3 % under iref at cold and 14 % over at fast. Four unit lengths in series move 5 %} 1720 1790 0 0 0.2 0.2 {}
T {where one moves 15 % as the drain goes from 0.4 to 0.8 V (DC runs at ff, -40 C).} 1720 1820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 1840 0 0 {name=MNIS1 l=1u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1810 0 1 {name=l89 lab=pid}
C {lab_pin.sym} 100 1840 0 0 {name=l90 lab=nth}
C {lab_pin.sym} 140 1870 0 1 {name=l91 lab=is1}
C {lab_pin.sym} 140 1840 0 1 {name=l92 lab=vss}
T {5.2 uA at tt into the ladder, which sets io1 near 100 uA} 180 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1840 0 0 {name=MNIS2 l=1u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1810 0 1 {name=l93 lab=is1}
C {lab_pin.sym} 940 1840 0 0 {name=l94 lab=nth}
C {lab_pin.sym} 980 1870 0 1 {name=l95 lab=is2}
C {lab_pin.sym} 980 1840 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 1840 0 0 {name=MNIS3 l=1u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 1810 0 1 {name=l97 lab=is2}
C {lab_pin.sym} 1360 1840 0 0 {name=l98 lab=nth}
C {lab_pin.sym} 1400 1870 0 1 {name=l99 lab=is3}
C {lab_pin.sym} 1400 1840 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2000 0 0 {name=MNIS4 l=1u w=3.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 1970 0 1 {name=l101 lab=is3}
C {lab_pin.sym} 100 2000 0 0 {name=l102 lab=nth}
C {lab_pin.sym} 140 2030 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 140 2000 0 1 {name=l104 lab=vss}
C {sg13g2_pr/rppd.sym} 540 2000 0 0 {name=RPT w=0.5u l=385u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 1970 0 1 {name=l105 lab=nref}
C {lab_pin.sym} 540 2030 0 1 {name=l106 lab=nth}
T {200 kOhm} 600 1940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 2160 0 0 {name=CPT model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l107 lab=nth}
C {lab_pin.sym} 120 2190 0 1 {name=l108 lab=vss}
T {1.5 pF, 0.3 us, slower than the PI zero so that an iref step does not overshoot} 180 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2320 0 0 {name=MPTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2350 0 1 {name=l109 lab=nth}
C {lab_pin.sym} 100 2320 0 0 {name=l110 lab=holdb}
C {lab_pin.sym} 140 2290 0 1 {name=l111 lab=nref}
C {lab_pin.sym} 140 2320 0 1 {name=l112 lab=vdd}
T {shorts RPT during hold, so the threshold is up at release} 180 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 2320 0 0 {name=MNTB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 2290 0 1 {name=l113 lab=nth}
C {lab_pin.sym} 940 2320 0 0 {name=l114 lab=hold}
C {lab_pin.sym} 980 2350 0 1 {name=l115 lab=nref}
C {lab_pin.sym} 980 2320 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2480 0 0 {name=MPID l=2u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2510 0 1 {name=l117 lab=pid}
C {lab_pin.sym} 100 2480 0 0 {name=l118 lab=pid}
C {lab_pin.sym} 140 2450 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 140 2480 0 1 {name=l120 lab=vdd}
T {diode for MPIT and MPIS; the filter sits on the NMOS side, where a supply ramp does not couple into it} 180 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 2480 0 0 {name=MPIT l=2u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 2510 0 1 {name=l121 lab=gp}
C {lab_pin.sym} 1360 2480 0 0 {name=l122 lab=pid}
C {lab_pin.sym} 1400 2450 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1400 2480 0 1 {name=l124 lab=vdd}
T {as MPID} 1440 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2640 0 0 {name=MPIS l=2u w=3.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2670 0 1 {name=l125 lab=ism}
C {lab_pin.sym} 100 2640 0 0 {name=l126 lab=pid}
C {lab_pin.sym} 140 2610 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 140 2640 0 1 {name=l128 lab=vdd}
T {as MPID} 180 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 2640 0 0 {name=MNID l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 2610 0 1 {name=l129 lab=ism}
C {lab_pin.sym} 520 2640 0 0 {name=l130 lab=ism}
C {lab_pin.sym} 560 2670 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 560 2640 0 1 {name=l132 lab=vss}
C {sg13g2_pr/rppd.sym} 960 2640 0 0 {name=RTP1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2610 0 1 {name=l133 lab=gp}
C {lab_pin.sym} 960 2670 0 1 {name=l134 lab=tp1}
T {two RD units, so rppd cancels} 1020 2580 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 2800 0 0 {name=RTP2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 2770 0 1 {name=l135 lab=tp1}
C {lab_pin.sym} 120 2830 0 1 {name=l136 lab=vrf}
C {sg13g2_pr/rppd.sym} 540 2800 0 0 {name=RTN1 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 540 2770 0 1 {name=l137 lab=vrf}
C {lab_pin.sym} 540 2830 0 1 {name=l138 lab=tn1}
C {sg13g2_pr/rppd.sym} 960 2800 0 0 {name=RTN2 w=0.5u l=30.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 2770 0 1 {name=l139 lab=tn1}
C {lab_pin.sym} 960 2830 0 1 {name=l140 lab=gv}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 2960 0 0 {name=MNIT l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 2930 0 1 {name=l141 lab=gv}
C {lab_pin.sym} 100 2960 0 0 {name=l142 lab=ism}
C {lab_pin.sym} 140 2990 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 140 2960 0 1 {name=l144 lab=vss}
T {a copy of MPIT, so next to nothing is left to flow through RF} 180 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 960 2960 0 0 {name=CGP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 960 2930 0 1 {name=l145 lab=gp}
C {lab_pin.sym} 960 2990 0 1 {name=l146 lab=vss}
T {0.25 pF} 1020 2900 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 2960 0 0 {name=CGV model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 2930 0 1 {name=l147 lab=gv}
C {lab_pin.sym} 1380 2990 0 1 {name=l148 lab=vss}
T {peak hold and its reference follower} 0 3120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3220 0 0 {name=MNPK l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3190 0 1 {name=l149 lab=dpk}
C {lab_pin.sym} 100 3220 0 0 {name=l150 lab=rep1}
C {lab_pin.sym} 140 3250 0 1 {name=l151 lab=pk}
C {lab_pin.sym} 140 3220 0 1 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 3220 0 0 {name=MPPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 3250 0 1 {name=l153 lab=dpk}
C {lab_pin.sym} 520 3220 0 0 {name=l154 lab=hold}
C {lab_pin.sym} 560 3190 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 560 3220 0 1 {name=l156 lab=vdd}
T {off during hold, so the clamp holds} 600 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 3220 0 0 {name=MNPB l=5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 3190 0 1 {name=l157 lab=pk}
C {lab_pin.sym} 1360 3220 0 0 {name=l158 lab=nref}
C {lab_pin.sym} 1400 3250 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 1400 3220 0 1 {name=l160 lab=vss}
T {1 uA bleed} 1440 3160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 120 3380 0 0 {name=CPK model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 120 3350 0 1 {name=l161 lab=pk}
C {lab_pin.sym} 120 3410 0 1 {name=l162 lab=vss}
T {1 pF, droops 50 mV a cycle but follows a falling envelope at 1 V/us} 180 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3380 0 0 {name=MNPR l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3350 0 1 {name=l163 lab=vdd}
C {lab_pin.sym} 940 3380 0 0 {name=l164 lab=gp}
C {lab_pin.sym} 980 3410 0 1 {name=l165 lab=pt}
C {lab_pin.sym} 980 3380 0 1 {name=l166 lab=vss}
T {as MNPK} 1020 3320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 3540 0 0 {name=MNPT l=5u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 3510 0 1 {name=l167 lab=pt}
C {lab_pin.sym} 100 3540 0 0 {name=l168 lab=nref}
C {lab_pin.sym} 140 3570 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 140 3540 0 1 {name=l170 lab=vss}
T {four MNPB, near the current MNPK peaks at while it recharges CPK, so their drops grow alike with temperature} 180 3480 0 0 0.2 0.2 {}
T {valley hold and its reference follower} 0 3700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3800 0 0 {name=MPVL l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3830 0 1 {name=l171 lab=dvl}
C {lab_pin.sym} 100 3800 0 0 {name=l172 lab=rep1}
C {lab_pin.sym} 140 3770 0 1 {name=l173 lab=vl}
C {lab_pin.sym} 140 3800 0 1 {name=l174 lab=vl}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 3800 0 0 {name=MNVL l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 3770 0 1 {name=l175 lab=dvl}
C {lab_pin.sym} 520 3800 0 0 {name=l176 lab=holdb}
C {lab_pin.sym} 560 3830 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 560 3800 0 1 {name=l178 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 3800 0 0 {name=MPVB l=5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 3830 0 1 {name=l179 lab=vl}
C {lab_pin.sym} 940 3800 0 0 {name=l180 lab=pref}
C {lab_pin.sym} 980 3770 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 980 3800 0 1 {name=l182 lab=vdd}
T {1 uA bleed} 1020 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 3800 0 0 {name=CVL model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 3770 0 1 {name=l183 lab=vl}
C {lab_pin.sym} 1380 3830 0 1 {name=l184 lab=vss}
T {1 pF} 1440 3740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 3960 0 0 {name=MPVR l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 3990 0 1 {name=l185 lab=dvr}
C {lab_pin.sym} 100 3960 0 0 {name=l186 lab=gv}
C {lab_pin.sym} 140 3930 0 1 {name=l187 lab=vt}
C {lab_pin.sym} 140 3960 0 1 {name=l188 lab=vt}
T {as MPVL, own well at the source} 180 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 3960 0 0 {name=MNVR l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 3930 0 1 {name=l189 lab=dvr}
C {lab_pin.sym} 940 3960 0 0 {name=l190 lab=en}
C {lab_pin.sym} 980 3990 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 980 3960 0 1 {name=l192 lab=vss}
T {stops the pulled-up vt from leaking while en is low} 1020 3900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4120 0 0 {name=MPVT l=5u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4150 0 1 {name=l193 lab=vt}
C {lab_pin.sym} 100 4120 0 0 {name=l194 lab=pref}
C {lab_pin.sym} 140 4090 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 140 4120 0 1 {name=l196 lab=vdd}
T {three MPVB, as MNPT; two let io1 rise with temperature, four let it fall} 180 4060 0 0 0.2 0.2 {}
T {hold capacitors sit at the threshold levels during hold} 0 4280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4380 0 0 {name=MNCP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4350 0 1 {name=l197 lab=pk}
C {lab_pin.sym} 100 4380 0 0 {name=l198 lab=hold}
C {lab_pin.sym} 140 4410 0 1 {name=l199 lab=pt}
C {lab_pin.sym} 140 4380 0 1 {name=l200 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 4380 0 0 {name=MNCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 4350 0 1 {name=l201 lab=vl}
C {lab_pin.sym} 520 4380 0 0 {name=l202 lab=hold}
C {lab_pin.sym} 560 4410 0 1 {name=l203 lab=vt}
C {lab_pin.sym} 560 4380 0 1 {name=l204 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4380 0 0 {name=MPCV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4410 0 1 {name=l205 lab=vl}
C {lab_pin.sym} 940 4380 0 0 {name=l206 lab=holdb}
C {lab_pin.sym} 980 4350 0 1 {name=l207 lab=vt}
C {lab_pin.sym} 980 4380 0 1 {name=l208 lab=vdd}
T {difference amplifier, PMOS pair on the peak side, NMOS pair on the valley side} 0 4540 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 4640 0 0 {name=MPQT l=8u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 4670 0 1 {name=l209 lab=pcs}
C {lab_pin.sym} 100 4640 0 0 {name=l210 lab=qp}
C {lab_pin.sym} 140 4610 0 1 {name=l211 lab=vdd}
C {lab_pin.sym} 140 4640 0 1 {name=l212 lab=vdd}
T {58 nA at tt and 106 nA at slow, sets the loop gain} 180 4580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 4640 0 0 {name=MPQ1 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 4670 0 1 {name=l213 lab=dnu}
C {lab_pin.sym} 940 4640 0 0 {name=l214 lab=pk}
C {lab_pin.sym} 980 4610 0 1 {name=l215 lab=pcs}
C {lab_pin.sym} 980 4640 0 1 {name=l216 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 4640 0 0 {name=MPQ2 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 4670 0 1 {name=l217 lab=dnm}
C {lab_pin.sym} 1360 4640 0 0 {name=l218 lab=pt}
C {lab_pin.sym} 1400 4610 0 1 {name=l219 lab=pcs}
C {lab_pin.sym} 1400 4640 0 1 {name=l220 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 4800 0 0 {name=MNQT l=20u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 4770 0 1 {name=l221 lab=ncs}
C {lab_pin.sym} 100 4800 0 0 {name=l222 lab=qn}
C {lab_pin.sym} 140 4830 0 1 {name=l223 lab=vss}
C {lab_pin.sym} 140 4800 0 1 {name=l224 lab=vss}
T {109 nA at tt and 169 nA at slow} 180 4740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 4800 0 0 {name=MNQ1 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 4770 0 1 {name=l225 lab=dpm}
C {lab_pin.sym} 940 4800 0 0 {name=l226 lab=vl}
C {lab_pin.sym} 980 4830 0 1 {name=l227 lab=ncs}
C {lab_pin.sym} 980 4800 0 1 {name=l228 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 4800 0 0 {name=MNQ2 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 4770 0 1 {name=l229 lab=dpd}
C {lab_pin.sym} 1360 4800 0 0 {name=l230 lab=vt}
C {lab_pin.sym} 1400 4830 0 1 {name=l231 lab=ncs}
C {lab_pin.sym} 1400 4800 0 1 {name=l232 lab=vss}
T {up and down currents summed crosswise, so vctl swings rail to rail} 0 4960 0 0 0.3 0.3 {}
T {These mirrors run at 20 to 280 nA, so their gate area sets a pole at every node. With 8 to 32 um2 those poles} 1720 4980 0 0 0.2 0.2 {}
T {sat near 1.5 MHz (estimated), on the loop's crossover, and the loop rang at cold and fast. At 1 to 2 um2 they} 1720 5010 0 0 0.2 0.2 {}
T {sit near 10 MHz.} 1720 5040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 5060 0 0 {name=MNU1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 5030 0 1 {name=l233 lab=dnu}
C {lab_pin.sym} 100 5060 0 0 {name=l234 lab=dnu}
C {lab_pin.sym} 140 5090 0 1 {name=l235 lab=vss}
C {lab_pin.sym} 140 5060 0 1 {name=l236 lab=vss}
T {small for a fast node, 1 um2 and 3.9 mV sigma, about 2 % of amplitude} 180 5000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 5060 0 0 {name=MNU2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 5030 0 1 {name=l237 lab=dpm}
C {lab_pin.sym} 940 5060 0 0 {name=l238 lab=dnu}
C {lab_pin.sym} 980 5090 0 1 {name=l239 lab=vss}
C {lab_pin.sym} 980 5060 0 1 {name=l240 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 5060 0 0 {name=MPW1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 5090 0 1 {name=l241 lab=dpd}
C {lab_pin.sym} 1360 5060 0 0 {name=l242 lab=dpd}
C {lab_pin.sym} 1400 5030 0 1 {name=l243 lab=vdd}
C {lab_pin.sym} 1400 5060 0 1 {name=l244 lab=vdd}
T {small for a fast node} 1440 5000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5220 0 0 {name=MPW2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5250 0 1 {name=l245 lab=dnm}
C {lab_pin.sym} 100 5220 0 0 {name=l246 lab=dpd}
C {lab_pin.sym} 140 5190 0 1 {name=l247 lab=vdd}
C {lab_pin.sym} 140 5220 0 1 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 5220 0 0 {name=MPM1 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 5250 0 1 {name=l249 lab=dpm}
C {lab_pin.sym} 520 5220 0 0 {name=l250 lab=dpm}
C {lab_pin.sym} 560 5190 0 1 {name=l251 lab=vdd}
C {lab_pin.sym} 560 5220 0 1 {name=l252 lab=vdd}
T {small for a fast node, MNQ1 keeps its drain headroom when vl sits near vdd} 600 5160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 5220 0 0 {name=MPM2 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 5250 0 1 {name=l253 lab=vctl}
C {lab_pin.sym} 1360 5220 0 0 {name=l254 lab=dpm}
C {lab_pin.sym} 1400 5190 0 1 {name=l255 lab=vdd}
C {lab_pin.sym} 1400 5220 0 1 {name=l256 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 5380 0 0 {name=MNM1 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 5350 0 1 {name=l257 lab=dnm}
C {lab_pin.sym} 100 5380 0 0 {name=l258 lab=dnm}
C {lab_pin.sym} 140 5410 0 1 {name=l259 lab=vss}
C {lab_pin.sym} 140 5380 0 1 {name=l260 lab=vss}
T {small for a fast node} 180 5320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 5380 0 0 {name=MNM2 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 5350 0 1 {name=l261 lab=vctl}
C {lab_pin.sym} 520 5380 0 0 {name=l262 lab=dnm}
C {lab_pin.sym} 560 5410 0 1 {name=l263 lab=vss}
C {lab_pin.sym} 560 5380 0 1 {name=l264 lab=vss}
T {PI filter} 0 5540 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 120 5640 0 0 {name=RZ w=0.5u l=192u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 5610 0 1 {name=l265 lab=vctl}
C {lab_pin.sym} 120 5670 0 1 {name=l266 lab=vint}
T {100 kOhm} 180 5580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 540 5640 0 0 {name=CI model=cap_cmim w=32.7u l=32.7u m=1 spiceprefix=X}
C {lab_pin.sym} 540 5610 0 1 {name=l267 lab=vint}
C {lab_pin.sym} 540 5670 0 1 {name=l268 lab=vss}
T {1.6 pF, zero at 1 MHz} 600 5580 0 0 0.2 0.2 {}
T {fast attack} 0 5800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 5900 0 0 {name=MPF l=1u w=7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 5930 0 1 {name=l269 lab=rep2}
C {lab_pin.sym} 100 5900 0 0 {name=l270 lab=pref}
C {lab_pin.sym} 140 5870 0 1 {name=l271 lab=vdd}
C {lab_pin.sym} 140 5900 0 1 {name=l272 lab=vdd}
T {17.5 uA, 1.4 times the regulated replica peak} 180 5840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 5900 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 5930 0 1 {name=l273 lab=dn2}
C {lab_pin.sym} 940 5900 0 0 {name=l274 lab=rep2}
C {lab_pin.sym} 980 5870 0 1 {name=l275 lab=vdd}
C {lab_pin.sym} 980 5900 0 1 {name=l276 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 5900 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 5870 0 1 {name=l277 lab=dn2}
C {lab_pin.sym} 1360 5900 0 0 {name=l278 lab=rep2}
C {lab_pin.sym} 1400 5930 0 1 {name=l279 lab=vss}
C {lab_pin.sym} 1400 5900 0 1 {name=l280 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 6060 0 0 {name=MNFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 6030 0 1 {name=l281 lab=vint}
C {lab_pin.sym} 100 6060 0 0 {name=l282 lab=dn2}
C {lab_pin.sym} 140 6090 0 1 {name=l283 lab=fa}
C {lab_pin.sym} 140 6060 0 1 {name=l284 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 6060 0 0 {name=MNFS l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 6030 0 1 {name=l285 lab=fa}
C {lab_pin.sym} 520 6060 0 0 {name=l286 lab=nref}
C {lab_pin.sym} 560 6090 0 1 {name=l287 lab=vss}
C {lab_pin.sym} 560 6060 0 1 {name=l288 lab=vss}
T {2.5 uA, a stronger pull ran the loop into a limit cycle} 600 6000 0 0 0.2 0.2 {}
T {pair tail reference} 0 6220 0 0 0.3 0.3 {}
T {The loop gain falls with temperature, because slow runs more tail through a larger RV and the pairs' gm/I} 1720 6240 0 0 0.2 0.2 {}
T {falls as 1/T. The pair tails copy I(MPGB) times a triode's resistance over RGC, which rises with temperature} 1720 6270 0 0 0.2 0.2 {}
T {and falls with vdd, so slow gets 2.5 times the old tail current while fast keeps it.} 1720 6300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 6320 0 0 {name=MPGB l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 6350 0 1 {name=l289 lab=qb}
C {lab_pin.sym} 100 6320 0 0 {name=l290 lab=pref}
C {lab_pin.sym} 140 6290 0 1 {name=l291 lab=vdd}
C {lab_pin.sym} 140 6320 0 1 {name=l292 lab=vdd}
T {5 uA} 180 6260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 6320 0 0 {name=MNGB l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 6290 0 1 {name=l293 lab=qb}
C {lab_pin.sym} 520 6320 0 0 {name=l294 lab=qb}
C {lab_pin.sym} 560 6350 0 1 {name=l295 lab=qs}
C {lab_pin.sym} 560 6320 0 1 {name=l296 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 6320 0 0 {name=MNGR l=8u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 6290 0 1 {name=l297 lab=qs}
C {lab_pin.sym} 940 6320 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 980 6350 0 1 {name=l299 lab=vss}
C {lab_pin.sym} 980 6320 0 1 {name=l300 lab=vss}
T {triode} 1020 6260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 6480 0 0 {name=MNGC l=1u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 6450 0 1 {name=l301 lab=qp}
C {lab_pin.sym} 100 6480 0 0 {name=l302 lab=qb}
C {lab_pin.sym} 140 6510 0 1 {name=l303 lab=qc}
C {lab_pin.sym} 140 6480 0 1 {name=l304 lab=vss}
T {a fifth of MNGB, near its current density} 180 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 6480 0 0 {name=RGC w=0.5u l=260u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 6450 0 1 {name=l305 lab=qc}
C {lab_pin.sym} 960 6510 0 1 {name=l306 lab=vss}
T {135 kOhm} 1020 6420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 6480 0 0 {name=MPGD l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 6510 0 1 {name=l307 lab=qp}
C {lab_pin.sym} 1360 6480 0 0 {name=l308 lab=qp}
C {lab_pin.sym} 1400 6450 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1400 6480 0 1 {name=l310 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 6640 0 0 {name=MPGE l=1u w=2.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 6670 0 1 {name=l311 lab=qn}
C {lab_pin.sym} 100 6640 0 0 {name=l312 lab=qp}
C {lab_pin.sym} 140 6610 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 140 6640 0 1 {name=l314 lab=vdd}
T {copy for the NMOS pair's tail} 180 6580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 6640 0 0 {name=MNGD l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 6610 0 1 {name=l315 lab=qn}
C {lab_pin.sym} 940 6640 0 0 {name=l316 lab=qn}
C {lab_pin.sym} 980 6670 0 1 {name=l317 lab=vss}
C {lab_pin.sym} 980 6640 0 1 {name=l318 lab=vss}
T {trim line and preset, on only while hold is high} 0 6800 0 0 0.3 0.3 {}
T {The regulated MNV current rises with temperature (5.3 uA at cold, 7.1 at tt, 8.5 at slow, 6.8 at fast), and the} 1720 6820 0 0 0.2 0.2 {}
T {fixed 9.5 uA preset sat 85 % above it at cold. The triode under the replica raises its resistance with temperature} 1720 6850 0 0 0.2 0.2 {}
T {and lowers it with vdd, so the preset reads 7.2, 8.0, 10.0 and 7.2 uA at code 16.} 1720 6880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 6900 0 0 {name=MPKE l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 6930 0 1 {name=l319 lab=kp}
C {lab_pin.sym} 100 6900 0 0 {name=l320 lab=holdb}
C {lab_pin.sym} 140 6870 0 1 {name=l321 lab=vdd}
C {lab_pin.sym} 140 6900 0 1 {name=l322 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 6900 0 0 {name=MPK l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 6930 0 1 {name=l323 lab=ncode}
C {lab_pin.sym} 520 6900 0 0 {name=l324 lab=pref}
C {lab_pin.sym} 560 6870 0 1 {name=l325 lab=kp}
C {lab_pin.sym} 560 6900 0 1 {name=l326 lab=vdd}
T {10 uA} 600 6840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 7060 0 0 {name=MNK l=2u w=12u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7030 0 1 {name=l327 lab=ncode}
C {lab_pin.sym} 100 7060 0 0 {name=l328 lab=ncode}
C {lab_pin.sym} 140 7090 0 1 {name=l329 lab=vss}
C {lab_pin.sym} 140 7060 0 1 {name=l330 lab=vss}
T {12 fixed units of 1u/2u, so the preset scales as 1/(12 + code) and doubles from code 16 to 0, as the regulated tail does} 180 7000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 7060 0 0 {name=MNK0 l=2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 7030 0 1 {name=l331 lab=k0}
C {lab_pin.sym} 1360 7060 0 0 {name=l332 lab=ncode}
C {lab_pin.sym} 1400 7090 0 1 {name=l333 lab=vss}
C {lab_pin.sym} 1400 7060 0 1 {name=l334 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 7220 0 0 {name=MNW0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7190 0 1 {name=l335 lab=ncode}
C {lab_pin.sym} 100 7220 0 0 {name=l336 lab=trim0}
C {lab_pin.sym} 140 7250 0 1 {name=l337 lab=k0}
C {lab_pin.sym} 140 7220 0 1 {name=l338 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7220 0 0 {name=MNK1 l=2u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7190 0 1 {name=l339 lab=k1}
C {lab_pin.sym} 520 7220 0 0 {name=l340 lab=ncode}
C {lab_pin.sym} 560 7250 0 1 {name=l341 lab=vss}
C {lab_pin.sym} 560 7220 0 1 {name=l342 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 7220 0 0 {name=MNW1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 7190 0 1 {name=l343 lab=ncode}
C {lab_pin.sym} 940 7220 0 0 {name=l344 lab=trim1}
C {lab_pin.sym} 980 7250 0 1 {name=l345 lab=k1}
C {lab_pin.sym} 980 7220 0 1 {name=l346 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 7220 0 0 {name=MNK2 l=2u w=4u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 7190 0 1 {name=l347 lab=k2}
C {lab_pin.sym} 1360 7220 0 0 {name=l348 lab=ncode}
C {lab_pin.sym} 1400 7250 0 1 {name=l349 lab=vss}
C {lab_pin.sym} 1400 7220 0 1 {name=l350 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 7380 0 0 {name=MNW2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7350 0 1 {name=l351 lab=ncode}
C {lab_pin.sym} 100 7380 0 0 {name=l352 lab=trim2}
C {lab_pin.sym} 140 7410 0 1 {name=l353 lab=k2}
C {lab_pin.sym} 140 7380 0 1 {name=l354 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7380 0 0 {name=MNK3 l=2u w=8u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7350 0 1 {name=l355 lab=k3}
C {lab_pin.sym} 520 7380 0 0 {name=l356 lab=ncode}
C {lab_pin.sym} 560 7410 0 1 {name=l357 lab=vss}
C {lab_pin.sym} 560 7380 0 1 {name=l358 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 7380 0 0 {name=MNW3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 7350 0 1 {name=l359 lab=ncode}
C {lab_pin.sym} 940 7380 0 0 {name=l360 lab=trim3}
C {lab_pin.sym} 980 7410 0 1 {name=l361 lab=k3}
C {lab_pin.sym} 980 7380 0 1 {name=l362 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 7380 0 0 {name=MNK4 l=2u w=16u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 7350 0 1 {name=l363 lab=k4}
C {lab_pin.sym} 1360 7380 0 0 {name=l364 lab=ncode}
C {lab_pin.sym} 1400 7410 0 1 {name=l365 lab=vss}
C {lab_pin.sym} 1400 7380 0 1 {name=l366 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 7540 0 0 {name=MNW4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7510 0 1 {name=l367 lab=ncode}
C {lab_pin.sym} 100 7540 0 0 {name=l368 lab=trim4}
C {lab_pin.sym} 140 7570 0 1 {name=l369 lab=k4}
C {lab_pin.sym} 140 7540 0 1 {name=l370 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7540 0 0 {name=MNKP l=2u w=27u ng=27 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7510 0 1 {name=l371 lab=pp}
C {lab_pin.sym} 520 7540 0 0 {name=l372 lab=ncode}
C {lab_pin.sym} 560 7570 0 1 {name=l373 lab=vss}
C {lab_pin.sym} 560 7540 0 1 {name=l374 lab=vss}
T {9.6 uA at code 16} 600 7480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 7540 0 0 {name=MPPD l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 7570 0 1 {name=l375 lab=pp}
C {lab_pin.sym} 940 7540 0 0 {name=l376 lab=pp}
C {lab_pin.sym} 980 7510 0 1 {name=l377 lab=vdd}
C {lab_pin.sym} 980 7540 0 1 {name=l378 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 7540 0 0 {name=MPPE l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 7570 0 1 {name=l379 lab=pe}
C {lab_pin.sym} 1360 7540 0 0 {name=l380 lab=holdb}
C {lab_pin.sym} 1400 7510 0 1 {name=l381 lab=vdd}
C {lab_pin.sym} 1400 7540 0 1 {name=l382 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 7700 0 0 {name=MPPM l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 7730 0 1 {name=l383 lab=vpre}
C {lab_pin.sym} 100 7700 0 0 {name=l384 lab=pp}
C {lab_pin.sym} 140 7670 0 1 {name=l385 lab=pe}
C {lab_pin.sym} 140 7700 0 1 {name=l386 lab=vdd}
T {33 uA at code 16, charges CI within the hold time} 180 7640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 7700 0 0 {name=MNVP l=1u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 7670 0 1 {name=l387 lab=vpre}
C {lab_pin.sym} 940 7700 0 0 {name=l388 lab=vpre}
C {lab_pin.sym} 980 7730 0 1 {name=l389 lab=svr}
C {lab_pin.sym} 980 7700 0 1 {name=l390 lab=vss}
T {four MNV, near MNV's current density} 1020 7640 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 7860 0 0 {name=RVP w=0.5u l=0.6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 7830 0 1 {name=l391 lab=svr}
C {lab_pin.sym} 120 7890 0 1 {name=l392 lab=svt}
T {0.3 kOhm} 180 7800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 7860 0 0 {name=MNVT l=0.75u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 7830 0 1 {name=l393 lab=svt}
C {lab_pin.sym} 520 7860 0 0 {name=l394 lab=vdd}
C {lab_pin.sym} 560 7890 0 1 {name=l395 lab=vss}
C {lab_pin.sym} 560 7860 0 1 {name=l396 lab=vss}
T {triode, about 3 kOhm at tt, so the preset sits over the drawn core's regulated tail at slow} 600 7800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 8020 0 0 {name=MNPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 7990 0 1 {name=l397 lab=vint}
C {lab_pin.sym} 100 8020 0 0 {name=l398 lab=hold}
C {lab_pin.sym} 140 8050 0 1 {name=l399 lab=vpre}
C {lab_pin.sym} 140 8020 0 1 {name=l400 lab=vss}
T {wide, vint sits mid-rail where both halves conduct weakly at cold} 180 7960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 8020 0 0 {name=MPPS l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 8050 0 1 {name=l401 lab=vint}
C {lab_pin.sym} 940 8020 0 0 {name=l402 lab=holdb}
C {lab_pin.sym} 980 7990 0 1 {name=l403 lab=vpre}
C {lab_pin.sym} 980 8020 0 1 {name=l404 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 8020 0 0 {name=MNPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 7990 0 1 {name=l405 lab=vctl}
C {lab_pin.sym} 1360 8020 0 0 {name=l406 lab=hold}
C {lab_pin.sym} 1400 8050 0 1 {name=l407 lab=vpre}
C {lab_pin.sym} 1400 8020 0 1 {name=l408 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 8180 0 0 {name=MPPC l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 8210 0 1 {name=l409 lab=vctl}
C {lab_pin.sym} 100 8180 0 0 {name=l410 lab=holdb}
C {lab_pin.sym} 140 8150 0 1 {name=l411 lab=vpre}
C {lab_pin.sym} 140 8180 0 1 {name=l412 lab=vdd}
T {tail drive, set by vctl alone so that an iref step does not reach the tail} 0 8340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 8440 0 0 {name=MNV l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 8410 0 1 {name=l413 lab=s}
C {lab_pin.sym} 100 8440 0 0 {name=l414 lab=vctl}
C {lab_pin.sym} 140 8470 0 1 {name=l415 lab=sv}
C {lab_pin.sym} 140 8440 0 1 {name=l416 lab=vss}
T {7 to 10 uA at the preset, 5 to 8.5 uA at regulation} 180 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 960 8440 0 0 {name=RV w=0.5u l=19.2u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 8410 0 1 {name=l417 lab=sv}
C {lab_pin.sym} 960 8470 0 1 {name=l418 lab=vss}
T {10 kOhm} 1020 8380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 8440 0 0 {name=MPSD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 8470 0 1 {name=l419 lab=s}
C {lab_pin.sym} 1360 8440 0 0 {name=l420 lab=s}
C {lab_pin.sym} 1400 8410 0 1 {name=l421 lab=vdd}
C {lab_pin.sym} 1400 8440 0 1 {name=l422 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 120 8600 0 0 {name=CS model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 120 8570 0 1 {name=l423 lab=s}
C {lab_pin.sym} 120 8630 0 1 {name=l424 lab=vdd}
T {1 pF} 180 8540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 8600 0 0 {name=MPSC l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 8630 0 1 {name=l425 lab=vtail}
C {lab_pin.sym} 520 8600 0 0 {name=l426 lab=s}
C {lab_pin.sym} 560 8570 0 1 {name=l427 lab=vdd}
C {lab_pin.sym} 560 8600 0 1 {name=l428 lab=vdd}
T {1:2 into the master} 600 8540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 8600 0 0 {name=MNTM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 8570 0 1 {name=l429 lab=vtail}
C {lab_pin.sym} 940 8600 0 0 {name=l430 lab=vtail}
C {lab_pin.sym} 980 8630 0 1 {name=l431 lab=vss}
C {lab_pin.sym} 980 8600 0 1 {name=l432 lab=vss}
T {tail master, one tail unit} 1020 8540 0 0 0.2 0.2 {}
T {rails while en is low} 0 8760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 8860 0 0 {name=MNX1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 8830 0 1 {name=l433 lab=vr}
C {lab_pin.sym} 100 8860 0 0 {name=l434 lab=enb}
C {lab_pin.sym} 140 8890 0 1 {name=l435 lab=vss}
C {lab_pin.sym} 140 8860 0 1 {name=l436 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 8860 0 0 {name=MNX16 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 8830 0 1 {name=l437 lab=ism}
C {lab_pin.sym} 520 8860 0 0 {name=l438 lab=enb}
C {lab_pin.sym} 560 8890 0 1 {name=l439 lab=vss}
C {lab_pin.sym} 560 8860 0 1 {name=l440 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 8860 0 0 {name=MNX2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 8830 0 1 {name=l441 lab=pt}
C {lab_pin.sym} 940 8860 0 0 {name=l442 lab=enb}
C {lab_pin.sym} 980 8890 0 1 {name=l443 lab=vss}
C {lab_pin.sym} 980 8860 0 1 {name=l444 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 8860 0 0 {name=MPX3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 8890 0 1 {name=l445 lab=vt}
C {lab_pin.sym} 1360 8860 0 0 {name=l446 lab=en}
C {lab_pin.sym} 1400 8830 0 1 {name=l447 lab=vdd}
C {lab_pin.sym} 1400 8860 0 1 {name=l448 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 9020 0 0 {name=MNX4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 8990 0 1 {name=l449 lab=pcs}
C {lab_pin.sym} 100 9020 0 0 {name=l450 lab=enb}
C {lab_pin.sym} 140 9050 0 1 {name=l451 lab=vss}
C {lab_pin.sym} 140 9020 0 1 {name=l452 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 9020 0 0 {name=MNX5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 8990 0 1 {name=l453 lab=dnm}
C {lab_pin.sym} 520 9020 0 0 {name=l454 lab=enb}
C {lab_pin.sym} 560 9050 0 1 {name=l455 lab=vss}
C {lab_pin.sym} 560 9020 0 1 {name=l456 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 9020 0 0 {name=MPX6 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 9050 0 1 {name=l457 lab=ncs}
C {lab_pin.sym} 940 9020 0 0 {name=l458 lab=en}
C {lab_pin.sym} 980 8990 0 1 {name=l459 lab=vdd}
C {lab_pin.sym} 980 9020 0 1 {name=l460 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 9020 0 0 {name=MPX7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 9050 0 1 {name=l461 lab=dpm}
C {lab_pin.sym} 1360 9020 0 0 {name=l462 lab=en}
C {lab_pin.sym} 1400 8990 0 1 {name=l463 lab=vdd}
C {lab_pin.sym} 1400 9020 0 1 {name=l464 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 9180 0 0 {name=MPX14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 9210 0 1 {name=l465 lab=dpd}
C {lab_pin.sym} 100 9180 0 0 {name=l466 lab=en}
C {lab_pin.sym} 140 9150 0 1 {name=l467 lab=vdd}
C {lab_pin.sym} 140 9180 0 1 {name=l468 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 9180 0 0 {name=MNX15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 9150 0 1 {name=l469 lab=dnu}
C {lab_pin.sym} 520 9180 0 0 {name=l470 lab=enb}
C {lab_pin.sym} 560 9210 0 1 {name=l471 lab=vss}
C {lab_pin.sym} 560 9180 0 1 {name=l472 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 9180 0 0 {name=MNX8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 9150 0 1 {name=l473 lab=vpre}
C {lab_pin.sym} 940 9180 0 0 {name=l474 lab=enb}
C {lab_pin.sym} 980 9210 0 1 {name=l475 lab=vss}
C {lab_pin.sym} 980 9180 0 1 {name=l476 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 9180 0 0 {name=MNX9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 9150 0 1 {name=l477 lab=ncode}
C {lab_pin.sym} 1360 9180 0 0 {name=l478 lab=enb}
C {lab_pin.sym} 1400 9210 0 1 {name=l479 lab=vss}
C {lab_pin.sym} 1400 9180 0 1 {name=l480 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 9340 0 0 {name=MPX10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 9370 0 1 {name=l481 lab=s}
C {lab_pin.sym} 100 9340 0 0 {name=l482 lab=en}
C {lab_pin.sym} 140 9310 0 1 {name=l483 lab=vdd}
C {lab_pin.sym} 140 9340 0 1 {name=l484 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 9340 0 0 {name=MPX11 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 9370 0 1 {name=l485 lab=pp}
C {lab_pin.sym} 520 9340 0 0 {name=l486 lab=en}
C {lab_pin.sym} 560 9310 0 1 {name=l487 lab=vdd}
C {lab_pin.sym} 560 9340 0 1 {name=l488 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 9340 0 0 {name=MNX12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 9310 0 1 {name=l489 lab=vtail}
C {lab_pin.sym} 940 9340 0 0 {name=l490 lab=enb}
C {lab_pin.sym} 980 9370 0 1 {name=l491 lab=vss}
C {lab_pin.sym} 980 9340 0 1 {name=l492 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 9340 0 0 {name=MNX13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 9310 0 1 {name=l493 lab=rep2}
C {lab_pin.sym} 1360 9340 0 0 {name=l494 lab=enb}
C {lab_pin.sym} 1400 9370 0 1 {name=l495 lab=vss}
C {lab_pin.sym} 1400 9340 0 1 {name=l496 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 9500 0 0 {name=MNX17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 9470 0 1 {name=l497 lab=qb}
C {lab_pin.sym} 100 9500 0 0 {name=l498 lab=enb}
C {lab_pin.sym} 140 9530 0 1 {name=l499 lab=vss}
C {lab_pin.sym} 140 9500 0 1 {name=l500 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 9500 0 0 {name=MPX18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 9530 0 1 {name=l501 lab=qp}
C {lab_pin.sym} 520 9500 0 0 {name=l502 lab=en}
C {lab_pin.sym} 560 9470 0 1 {name=l503 lab=vdd}
C {lab_pin.sym} 560 9500 0 1 {name=l504 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 9500 0 0 {name=MNX19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 9470 0 1 {name=l505 lab=qn}
C {lab_pin.sym} 940 9500 0 0 {name=l506 lab=enb}
C {lab_pin.sym} 980 9530 0 1 {name=l507 lab=vss}
C {lab_pin.sym} 980 9500 0 1 {name=l508 lab=vss}
