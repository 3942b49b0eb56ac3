v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/cdu.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/cdu.cells, do not edit} -160 -80 0 0 0.3 0.3 {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 40 0 0 {name=p3 lab=en}
C {iopin.sym} -160 60 0 0 {name=p4 lab=p}
C {iopin.sym} -160 80 0 0 {name=p5 lab=n}
C {iopin.sym} -160 100 0 0 {name=p6 lab=z}
C {iopin.sym} -160 120 0 0 {name=p7 lab=dn}
C {iopin.sym} -160 140 0 0 {name=p8 lab=gnf}
C {iopin.sym} -160 160 0 0 {name=p9 lab=vcp}
C {iopin.sym} -160 180 0 0 {name=p10 lab=vcn}
C {iopin.sym} -160 200 0 0 {name=p11 lab=nref}
C {iopin.sym} -160 220 0 0 {name=p12 lab=pref}
C {iopin.sym} -160 240 0 0 {name=p13 lab=gpa}
C {iopin.sym} -160 260 0 0 {name=p14 lab=gpc}
C {iopin.sym} -160 280 0 0 {name=p15 lab=gna}
C {iopin.sym} -160 300 0 0 {name=p16 lab=gnc}
C {sg13g2_pr/sub.sym} -160 360 0 0 {name=l0 lab=sub!}
T {p input, regulated cascode} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MSP l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=p}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=nref}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {40 uA, four nref units} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MCP l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=gpc}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=p}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
T {weak inversion for gm, small for the amplifier load} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MPP1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 1340 100 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 1380 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1380 100 0 1 {name=l12 lab=vdd}
T {p master} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 260 0 0 {name=MPP2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 290 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 80 260 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 120 230 0 1 {name=l15 lab=ap}
C {lab_pin.sym} 120 260 0 1 {name=l16 lab=vdd}
T {low-voltage cascode} 160 200 0 0 0.2 0.2 {}
T {n input, regulated cascode} 0 420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 520 0 0 {name=MSN l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 490 0 1 {name=l17 lab=n}
C {lab_pin.sym} 80 520 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 120 550 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 520 0 1 {name=l20 lab=vss}
T {40 uA} 160 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 520 0 0 {name=MSX l=1u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 490 0 1 {name=l21 lab=n}
C {lab_pin.sym} 500 520 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 540 550 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 520 0 1 {name=l24 lab=vss}
T {70 uA, returns the xp DC that R carries} 580 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 520 0 0 {name=MCN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 490 0 1 {name=l25 lab=dn}
C {lab_pin.sym} 1340 520 0 0 {name=l26 lab=gnc}
C {lab_pin.sym} 1380 550 0 1 {name=l27 lab=n}
C {lab_pin.sym} 1380 520 0 1 {name=l28 lab=vss}
T {as MCP} 1420 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPN1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l29 lab=an}
C {lab_pin.sym} 80 680 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 120 650 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 680 0 1 {name=l32 lab=vdd}
T {n master, drives z, io1 and the replicas} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 680 0 0 {name=MPN2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l33 lab=dn}
C {lab_pin.sym} 920 680 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 960 650 0 1 {name=l35 lab=an}
C {lab_pin.sym} 960 680 0 1 {name=l36 lab=vdd}
T {low-voltage cascode} 1000 620 0 0 0.2 0.2 {}
T {p regulating amplifier, PMOS-input folded cascode} 0 840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 940 0 0 {name=MTP l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 970 0 1 {name=l37 lab=sap}
C {lab_pin.sym} 80 940 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 120 910 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 120 940 0 1 {name=l40 lab=vdd}
T {60 uA tail, six pref units} 160 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 940 0 0 {name=MAP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 970 0 1 {name=l41 lab=fap}
C {lab_pin.sym} 500 940 0 0 {name=l42 lab=p}
C {lab_pin.sym} 540 910 0 1 {name=l43 lab=sap}
C {lab_pin.sym} 540 940 0 1 {name=l44 lab=sap}
T {input, in a well of its own} 580 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 940 0 0 {name=MAP2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 920 940 0 0 {name=l46 lab=vri}
C {lab_pin.sym} 960 910 0 1 {name=l47 lab=sap}
C {lab_pin.sym} 960 940 0 1 {name=l48 lab=sap}
T {reference side} 1000 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1100 0 0 {name=CSP model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1070 0 1 {name=l49 lab=sap}
C {lab_pin.sym} 100 1130 0 1 {name=l50 lab=vdd}
T {3 pF, holds the tail node so MAP1 works with its full gm above 30 MHz} 160 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1100 0 0 {name=MFP l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1070 0 1 {name=l51 lab=fap}
C {lab_pin.sym} 920 1100 0 0 {name=l52 lab=nref}
C {lab_pin.sym} 960 1130 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 960 1100 0 1 {name=l54 lab=vss}
T {50 uA fold sink, five nref units} 1000 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MKP l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l55 lab=gpa}
C {lab_pin.sym} 80 1260 0 0 {name=l56 lab=vkn}
C {lab_pin.sym} 120 1290 0 1 {name=l57 lab=fap}
C {lab_pin.sym} 120 1260 0 1 {name=l58 lab=vss}
T {fold cascode, 20 uA} 160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1260 0 0 {name=MLP l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l59 lab=gpa}
C {lab_pin.sym} 500 1260 0 0 {name=l60 lab=pref}
C {lab_pin.sym} 540 1230 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 540 1260 0 1 {name=l62 lab=vdd}
T {20 uA load, shorter than the unit for a light output node} 580 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1420 0 0 {name=CCP model=cap_cmim w=2.3u l=2.3u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1390 0 1 {name=l63 lab=gpa}
C {lab_pin.sym} 100 1450 0 1 {name=l64 lab=vss}
T {8 fF, keeps the crossover under the p node pole, which carries xp through C1} 160 1360 0 0 0.2 0.2 {}
T {n regulating amplifier} 0 1580 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=MTN l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l65 lab=san}
C {lab_pin.sym} 80 1680 0 0 {name=l66 lab=pref}
C {lab_pin.sym} 120 1650 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 120 1680 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=MAN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l69 lab=fan}
C {lab_pin.sym} 500 1680 0 0 {name=l70 lab=n}
C {lab_pin.sym} 540 1650 0 1 {name=l71 lab=san}
C {lab_pin.sym} 540 1680 0 1 {name=l72 lab=san}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1680 0 0 {name=MAN2 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1710 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 920 1680 0 0 {name=l74 lab=vri}
C {lab_pin.sym} 960 1650 0 1 {name=l75 lab=san}
C {lab_pin.sym} 960 1680 0 1 {name=l76 lab=san}
C {sg13g2_pr/cap_cmim.sym} 1360 1680 0 0 {name=CSN model=cap_cmim w=44.7u l=44.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1650 0 1 {name=l77 lab=san}
C {lab_pin.sym} 1360 1710 0 1 {name=l78 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=MFN l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l79 lab=fan}
C {lab_pin.sym} 80 1840 0 0 {name=l80 lab=nref}
C {lab_pin.sym} 120 1870 0 1 {name=l81 lab=vss}
C {lab_pin.sym} 120 1840 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1840 0 0 {name=MKN l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1810 0 1 {name=l83 lab=gna}
C {lab_pin.sym} 500 1840 0 0 {name=l84 lab=vkn}
C {lab_pin.sym} 540 1870 0 1 {name=l85 lab=fan}
C {lab_pin.sym} 540 1840 0 1 {name=l86 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1840 0 0 {name=MLN l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1870 0 1 {name=l87 lab=gna}
C {lab_pin.sym} 920 1840 0 0 {name=l88 lab=pref}
C {lab_pin.sym} 960 1810 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 960 1840 0 1 {name=l90 lab=vdd}
T {p flip} 0 2000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2100 0 0 {name=MPF1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l91 lab=af}
C {lab_pin.sym} 80 2100 0 0 {name=l92 lab=dp}
C {lab_pin.sym} 120 2070 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 120 2100 0 1 {name=l94 lab=vdd}
T {copy of the p master} 160 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2100 0 0 {name=MPF2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l95 lab=gnf}
C {lab_pin.sym} 500 2100 0 0 {name=l96 lab=vcp}
C {lab_pin.sym} 540 2070 0 1 {name=l97 lab=af}
C {lab_pin.sym} 540 2100 0 1 {name=l98 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2100 0 0 {name=MNF1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2070 0 1 {name=l99 lab=bf}
C {lab_pin.sym} 920 2100 0 0 {name=l100 lab=gnf}
C {lab_pin.sym} 960 2130 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 960 2100 0 1 {name=l102 lab=vss}
T {flip master} 1000 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2100 0 0 {name=MNF2 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2070 0 1 {name=l103 lab=gnf}
C {lab_pin.sym} 1340 2100 0 0 {name=l104 lab=vcn}
C {lab_pin.sym} 1380 2130 0 1 {name=l105 lab=bf}
C {lab_pin.sym} 1380 2100 0 1 {name=l106 lab=vss}
T {low-voltage cascode} 1420 2040 0 0 0.2 0.2 {}
T {z output} 0 2260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2360 0 0 {name=MPZ1 l=0.25u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2390 0 1 {name=l107 lab=az}
C {lab_pin.sym} 80 2360 0 0 {name=l108 lab=dn}
C {lab_pin.sym} 120 2330 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 120 2360 0 1 {name=l110 lab=vdd}
T {n copy} 160 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2360 0 0 {name=MPZ2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2390 0 1 {name=l111 lab=z}
C {lab_pin.sym} 500 2360 0 0 {name=l112 lab=vcp}
C {lab_pin.sym} 540 2330 0 1 {name=l113 lab=az}
C {lab_pin.sym} 540 2360 0 1 {name=l114 lab=vdd}
T {cascode at the master's Vds} 580 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2360 0 0 {name=MNZ1 l=0.3u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2330 0 1 {name=l115 lab=bz}
C {lab_pin.sym} 920 2360 0 0 {name=l116 lab=gnf}
C {lab_pin.sym} 960 2390 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 960 2360 0 1 {name=l118 lab=vss}
T {p copy} 1000 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2360 0 0 {name=MNZ2 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2330 0 1 {name=l119 lab=z}
C {lab_pin.sym} 1340 2360 0 0 {name=l120 lab=vcn}
C {lab_pin.sym} 1380 2390 0 1 {name=l121 lab=bz}
C {lab_pin.sym} 1380 2360 0 1 {name=l122 lab=vss}
T {cascode at the master's Vds} 1420 2300 0 0 0.2 0.2 {}
T {input reference} 0 2520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2620 0 0 {name=MBR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2650 0 1 {name=l123 lab=vri}
C {lab_pin.sym} 80 2620 0 0 {name=l124 lab=pref}
C {lab_pin.sym} 120 2590 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 120 2620 0 1 {name=l126 lab=vdd}
T {5 uA} 160 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2620 0 0 {name=RBR w=0.5u l=100u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2590 0 1 {name=l127 lab=vri}
C {lab_pin.sym} 520 2650 0 1 {name=l128 lab=vss}
T {52 kOhm, p and n near 0.27 V} 580 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 2620 0 0 {name=CBR model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 2590 0 1 {name=l129 lab=vri}
C {lab_pin.sym} 1360 2650 0 1 {name=l130 lab=vss}
T {1 pF} 1420 2560 0 0 0.2 0.2 {}
T {fold cascode bias} 0 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2880 0 0 {name=MBK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2910 0 1 {name=l131 lab=vkn}
C {lab_pin.sym} 80 2880 0 0 {name=l132 lab=pref}
C {lab_pin.sym} 120 2850 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 120 2880 0 1 {name=l134 lab=vdd}
T {5 uA} 160 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2880 0 0 {name=RBK w=0.5u l=107.7u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2850 0 1 {name=l135 lab=vkn}
C {lab_pin.sym} 520 2910 0 1 {name=l136 lab=vknd}
T {56 kOhm, fold nodes near 0.28 V} 580 2820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3040 0 0 {name=MBKD l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3010 0 1 {name=l137 lab=vknd}
C {lab_pin.sym} 80 3040 0 0 {name=l138 lab=vknd}
C {lab_pin.sym} 120 3070 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 120 3040 0 1 {name=l140 lab=vss}
T {a quarter of MKP, its current density} 160 2980 0 0 0.2 0.2 {}
T {PMOS cascode bias} 0 3200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3300 0 0 {name=MBPN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3270 0 1 {name=l141 lab=vcp}
C {lab_pin.sym} 80 3300 0 0 {name=l142 lab=nref}
C {lab_pin.sym} 120 3330 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 120 3300 0 1 {name=l144 lab=vss}
T {5 uA} 160 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3300 0 0 {name=RBP w=0.5u l=123.1u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3270 0 1 {name=l145 lab=vcpd}
C {lab_pin.sym} 520 3330 0 1 {name=l146 lab=vcp}
T {64 kOhm, master Vsd} 580 3240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3300 0 0 {name=MBPD l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3330 0 1 {name=l147 lab=vcpd}
C {lab_pin.sym} 920 3300 0 0 {name=l148 lab=vcpd}
C {lab_pin.sym} 960 3270 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 960 3300 0 1 {name=l150 lab=vdd}
T {an eighth of the cascodes, their current density} 1000 3240 0 0 0.2 0.2 {}
T {NMOS cascode bias} 0 3460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3560 0 0 {name=MBNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3590 0 1 {name=l151 lab=vcn}
C {lab_pin.sym} 80 3560 0 0 {name=l152 lab=pref}
C {lab_pin.sym} 120 3530 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 120 3560 0 1 {name=l154 lab=vdd}
T {5 uA} 160 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3560 0 0 {name=RBN w=0.5u l=88.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3530 0 1 {name=l155 lab=vcn}
C {lab_pin.sym} 520 3590 0 1 {name=l156 lab=vcnd}
T {46 kOhm, flip master Vds} 580 3500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3560 0 0 {name=MBND l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3530 0 1 {name=l157 lab=vcnd}
C {lab_pin.sym} 920 3560 0 0 {name=l158 lab=vcnd}
C {lab_pin.sym} 960 3590 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 960 3560 0 1 {name=l160 lab=vss}
T {an eighth of the cascodes} 1000 3500 0 0 0.2 0.2 {}
T {decoupling} 0 3720 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 3820 0 0 {name=CBP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 3790 0 1 {name=l161 lab=vcp}
C {lab_pin.sym} 100 3850 0 1 {name=l162 lab=vdd}
T {1 pF, shared by every PMOS cascode of z, io1 and the replicas} 160 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 3820 0 0 {name=CBN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 3790 0 1 {name=l163 lab=vcn}
C {lab_pin.sym} 940 3850 0 1 {name=l164 lab=vss}
T {1 pF} 1000 3760 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 3820 0 0 {name=CBK model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 3790 0 1 {name=l165 lab=vkn}
C {lab_pin.sym} 1360 3850 0 1 {name=l166 lab=vss}
T {0.25 pF} 1420 3760 0 0 0.2 0.2 {}
T {enable} 0 3980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4080 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4110 0 1 {name=l167 lab=enb}
C {lab_pin.sym} 80 4080 0 0 {name=l168 lab=en}
C {lab_pin.sym} 120 4050 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 120 4080 0 1 {name=l170 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4080 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4050 0 1 {name=l171 lab=enb}
C {lab_pin.sym} 500 4080 0 0 {name=l172 lab=en}
C {lab_pin.sym} 540 4110 0 1 {name=l173 lab=vss}
C {lab_pin.sym} 540 4080 0 1 {name=l174 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 4080 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 4110 0 1 {name=l175 lab=vcp}
C {lab_pin.sym} 920 4080 0 0 {name=l176 lab=en}
C {lab_pin.sym} 960 4050 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 960 4080 0 1 {name=l178 lab=vdd}
T {PMOS cascodes off} 1000 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 4080 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4050 0 1 {name=l179 lab=vcn}
C {lab_pin.sym} 1340 4080 0 0 {name=l180 lab=enb}
C {lab_pin.sym} 1380 4110 0 1 {name=l181 lab=vss}
C {lab_pin.sym} 1380 4080 0 1 {name=l182 lab=vss}
T {NMOS cascodes off} 1420 4020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4240 0 0 {name=MXK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4210 0 1 {name=l183 lab=vkn}
C {lab_pin.sym} 80 4240 0 0 {name=l184 lab=enb}
C {lab_pin.sym} 120 4270 0 1 {name=l185 lab=vss}
C {lab_pin.sym} 120 4240 0 1 {name=l186 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 4240 0 0 {name=MXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 4210 0 1 {name=l187 lab=gpa}
C {lab_pin.sym} 500 4240 0 0 {name=l188 lab=enb}
C {lab_pin.sym} 540 4270 0 1 {name=l189 lab=vss}
C {lab_pin.sym} 540 4240 0 1 {name=l190 lab=vss}
T {input cascodes off} 580 4180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4240 0 0 {name=MXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4210 0 1 {name=l191 lab=gna}
C {lab_pin.sym} 920 4240 0 0 {name=l192 lab=enb}
C {lab_pin.sym} 960 4270 0 1 {name=l193 lab=vss}
C {lab_pin.sym} 960 4240 0 1 {name=l194 lab=vss}
