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
C {sg13g2_pr/sub.sym} -180 240 0 0 {name=l0 lab=sub!}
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
T {1.5 pF, 300 ns for the preset to reach the filter} 1000 200 0 0 0.2 0.2 {}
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
T {amplitude comparator on the replica} 0 580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPT l=1u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l37 lab=rep1}
C {lab_pin.sym} 80 680 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 120 650 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 120 680 0 1 {name=l40 lab=vdd}
T {8 uA threshold from iref} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 680 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 710 0 1 {name=l41 lab=dn1}
C {lab_pin.sym} 500 680 0 0 {name=l42 lab=rep1}
C {lab_pin.sym} 540 650 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 540 680 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 680 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 650 0 1 {name=l45 lab=dn1}
C {lab_pin.sym} 920 680 0 0 {name=l46 lab=rep1}
C {lab_pin.sym} 960 710 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 960 680 0 1 {name=l48 lab=vss}
T {charge pump and PI filter} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 940 0 0 {name=MPUP l=2.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l49 lab=vctl}
C {lab_pin.sym} 80 940 0 0 {name=l50 lab=pref}
C {lab_pin.sym} 120 910 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 120 940 0 1 {name=l52 lab=vdd}
T {0.5 uA up, a tenth of the down current} 160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 940 0 0 {name=MNSW l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 910 0 1 {name=l53 lab=vctl}
C {lab_pin.sym} 920 940 0 0 {name=l54 lab=dn1}
C {lab_pin.sym} 960 970 0 1 {name=l55 lab=pd}
C {lab_pin.sym} 960 940 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1100 0 0 {name=MNDN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1070 0 1 {name=l57 lab=pd}
C {lab_pin.sym} 80 1100 0 0 {name=l58 lab=nref}
C {lab_pin.sym} 120 1130 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 120 1100 0 1 {name=l60 lab=vss}
T {5 uA down while the replica peak passes the threshold} 160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1100 0 0 {name=RZ w=0.5u l=154u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1070 0 1 {name=l61 lab=vctl}
C {lab_pin.sym} 940 1130 0 1 {name=l62 lab=vint}
T {80 kOhm, proportional path} 1000 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 1100 0 0 {name=CI model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1070 0 1 {name=l63 lab=vint}
C {lab_pin.sym} 1360 1130 0 1 {name=l64 lab=vss}
T {1 pF, integral path} 1420 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1260 0 0 {name=CP model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1230 0 1 {name=l65 lab=vctl}
C {lab_pin.sym} 100 1290 0 1 {name=l66 lab=vss}
T {0.25 pF ripple pole} 160 1200 0 0 0.2 0.2 {}
T {fast attack} 0 1420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1520 0 0 {name=MPF l=1u w=5.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l67 lab=rep2}
C {lab_pin.sym} 80 1520 0 0 {name=l68 lab=pref}
C {lab_pin.sym} 120 1490 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 120 1520 0 1 {name=l70 lab=vdd}
T {12.8 uA, 1.6 times the threshold, clear of the replicas' offsets} 160 1460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1520 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1550 0 1 {name=l71 lab=dn2}
C {lab_pin.sym} 920 1520 0 0 {name=l72 lab=rep2}
C {lab_pin.sym} 960 1490 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 960 1520 0 1 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1520 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1490 0 1 {name=l75 lab=dn2}
C {lab_pin.sym} 1340 1520 0 0 {name=l76 lab=rep2}
C {lab_pin.sym} 1380 1550 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1380 1520 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1680 0 0 {name=MNFA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1650 0 1 {name=l79 lab=vint}
C {lab_pin.sym} 80 1680 0 0 {name=l80 lab=dn2}
C {lab_pin.sym} 120 1710 0 1 {name=l81 lab=fa}
C {lab_pin.sym} 120 1680 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1680 0 0 {name=MNFS l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1650 0 1 {name=l83 lab=fa}
C {lab_pin.sym} 500 1680 0 0 {name=l84 lab=nref}
C {lab_pin.sym} 540 1710 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 540 1680 0 1 {name=l86 lab=vss}
T {10 uA} 580 1620 0 0 0.2 0.2 {}
T {preset} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1940 0 0 {name=MPPR l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1970 0 1 {name=l87 lab=vpre}
C {lab_pin.sym} 80 1940 0 0 {name=l88 lab=pref}
C {lab_pin.sym} 120 1910 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 120 1940 0 1 {name=l90 lab=vdd}
T {20 uA} 160 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 1940 0 0 {name=RPR w=0.5u l=24u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1910 0 1 {name=l91 lab=vpre}
C {lab_pin.sym} 520 1970 0 1 {name=l92 lab=vpd}
T {12.5 kOhm} 580 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1940 0 0 {name=MNPR l=1u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1910 0 1 {name=l93 lab=vpd}
C {lab_pin.sym} 920 1940 0 0 {name=l94 lab=vpd}
C {lab_pin.sym} 960 1970 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 960 1940 0 1 {name=l96 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1940 0 0 {name=MNPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1910 0 1 {name=l97 lab=vint}
C {lab_pin.sym} 1340 1940 0 0 {name=l98 lab=hold}
C {lab_pin.sym} 1380 1970 0 1 {name=l99 lab=vpre}
C {lab_pin.sym} 1380 1940 0 1 {name=l100 lab=vss}
T {preset switch} 1420 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2100 0 0 {name=MPPS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l101 lab=vint}
C {lab_pin.sym} 80 2100 0 0 {name=l102 lab=holdb}
C {lab_pin.sym} 120 2070 0 1 {name=l103 lab=vpre}
C {lab_pin.sym} 120 2100 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l105 lab=holdb}
C {lab_pin.sym} 500 2100 0 0 {name=l106 lab=hold}
C {lab_pin.sym} 540 2070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 540 2100 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2100 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2070 0 1 {name=l109 lab=holdb}
C {lab_pin.sym} 920 2100 0 0 {name=l110 lab=hold}
C {lab_pin.sym} 960 2130 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 960 2100 0 1 {name=l112 lab=vss}
T {tail steering} 0 2260 0 0 0.3 0.3 {}
T {cold: the steering tail's drain sits at 0.22 V with vctl at vpre (0.73 V) and 0.18 V with vctl at 0.45 V} 1720 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2360 0 0 {name=MNB l=1u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2330 0 1 {name=l113 lab=s}
C {lab_pin.sym} 80 2360 0 0 {name=l114 lab=nref}
C {lab_pin.sym} 120 2390 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 120 2360 0 1 {name=l116 lab=vss}
T {base from iref, 1.2 nref units, since the constant-gm line falls 40 % at cold} 160 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2360 0 0 {name=MNSA l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2330 0 1 {name=l117 lab=s}
C {lab_pin.sym} 920 2360 0 0 {name=l118 lab=vctl}
C {lab_pin.sym} 960 2390 0 1 {name=l119 lab=st}
C {lab_pin.sym} 960 2360 0 1 {name=l120 lab=vss}
T {long pair for a wide steering range} 1000 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2520 0 0 {name=MNSB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2490 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 80 2520 0 0 {name=l122 lab=vpre}
C {lab_pin.sym} 120 2550 0 1 {name=l123 lab=st}
C {lab_pin.sym} 120 2520 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2520 0 0 {name=MNST l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2490 0 1 {name=l125 lab=st}
C {lab_pin.sym} 500 2520 0 0 {name=l126 lab=nref}
C {lab_pin.sym} 540 2550 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 540 2520 0 1 {name=l128 lab=vss}
T {steering tail, two nref units} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 2520 0 0 {name=MPSD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 2550 0 1 {name=l129 lab=s}
C {lab_pin.sym} 1340 2520 0 0 {name=l130 lab=s}
C {lab_pin.sym} 1380 2490 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 1380 2520 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2680 0 0 {name=MPSC l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l133 lab=vtail}
C {lab_pin.sym} 80 2680 0 0 {name=l134 lab=s}
C {lab_pin.sym} 120 2650 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 120 2680 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2680 0 0 {name=MNTM l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2650 0 1 {name=l137 lab=vtail}
C {lab_pin.sym} 500 2680 0 0 {name=l138 lab=vtail}
C {lab_pin.sym} 540 2710 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 540 2680 0 1 {name=l140 lab=vss}
T {tail master, one tail unit} 580 2620 0 0 0.2 0.2 {}
