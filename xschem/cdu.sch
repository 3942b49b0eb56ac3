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
C {iopin.sym} -160 40 0 0 {name=p3 lab=p}
C {iopin.sym} -160 60 0 0 {name=p4 lab=n}
C {iopin.sym} -160 80 0 0 {name=p5 lab=z}
C {iopin.sym} -160 100 0 0 {name=p6 lab=dn}
C {iopin.sym} -160 120 0 0 {name=p7 lab=gnf}
C {iopin.sym} -160 140 0 0 {name=p8 lab=vcp}
C {iopin.sym} -160 160 0 0 {name=p9 lab=vcn}
C {iopin.sym} -160 180 0 0 {name=p10 lab=nref}
C {iopin.sym} -160 200 0 0 {name=p11 lab=pref}
C {iopin.sym} -160 220 0 0 {name=p12 lab=gpa}
C {iopin.sym} -160 240 0 0 {name=p13 lab=gpc}
C {iopin.sym} -160 260 0 0 {name=p14 lab=gna}
C {iopin.sym} -160 280 0 0 {name=p15 lab=gnc}
C {sg13g2_pr/sub.sym} -160 340 0 0 {name=l0 lab=sub!}
T {p input, regulated cascode} 0 0 0 0 0.3 0.3 {}
T {cold stack: p 0.37 + cascode 0.08 + master 0.63 = 1.08 V, cascode Vds below Vdsat by 30 mV} 1720 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=MSP l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l1 lab=p}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=nref}
C {lab_pin.sym} 120 130 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vss}
T {30 uA bias, three nref units} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MAP l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l5 lab=gpa}
C {lab_pin.sym} 920 100 0 0 {name=l6 lab=p}
C {lab_pin.sym} 960 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l8 lab=vss}
T {wide for a low p level} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 100 0 0 {name=MLP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 130 0 1 {name=l9 lab=gpa}
C {lab_pin.sym} 1340 100 0 0 {name=l10 lab=pref}
C {lab_pin.sym} 1380 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1380 100 0 1 {name=l12 lab=vdd}
T {5 uA load, half a pref unit} 1420 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MCP l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 80 260 0 0 {name=l14 lab=gpc}
C {lab_pin.sym} 120 290 0 1 {name=l15 lab=p}
C {lab_pin.sym} 120 260 0 1 {name=l16 lab=vss}
T {gm near 1 mS at 30 uA} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 260 0 0 {name=MPP1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 290 0 1 {name=l17 lab=ap}
C {lab_pin.sym} 500 260 0 0 {name=l18 lab=dp}
C {lab_pin.sym} 540 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 540 260 0 1 {name=l20 lab=vdd}
T {short for a mirror pole far above w0} 580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MPP2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l21 lab=dp}
C {lab_pin.sym} 80 420 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 120 390 0 1 {name=l23 lab=ap}
C {lab_pin.sym} 120 420 0 1 {name=l24 lab=vdd}
T {low-voltage cascode, equal Vds} 160 360 0 0 0.2 0.2 {}
T {n input, regulated cascode} 0 580 0 0 0.3 0.3 {}
T {cold stack: n 0.37 + cascode 0.08 + master 0.63 = 1.08 V} 1720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MSN l=1u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l25 lab=n}
C {lab_pin.sym} 80 680 0 0 {name=l26 lab=nref}
C {lab_pin.sym} 120 710 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 120 680 0 1 {name=l28 lab=vss}
T {30 uA bias} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=MSX l=1u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 1 {name=l29 lab=n}
C {lab_pin.sym} 500 680 0 0 {name=l30 lab=nref}
C {lab_pin.sym} 540 710 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 540 680 0 1 {name=l32 lab=vss}
T {70 uA, returns the xp DC that R carries} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=MAN l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 650 0 1 {name=l33 lab=gna}
C {lab_pin.sym} 1340 680 0 0 {name=l34 lab=n}
C {lab_pin.sym} 1380 710 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1380 680 0 1 {name=l36 lab=vss}
T {as MAP} 1420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 840 0 0 {name=MLN l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 870 0 1 {name=l37 lab=gna}
C {lab_pin.sym} 80 840 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 120 810 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 120 840 0 1 {name=l40 lab=vdd}
T {as MLP} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=MCN l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l41 lab=dn}
C {lab_pin.sym} 500 840 0 0 {name=l42 lab=gnc}
C {lab_pin.sym} 540 870 0 1 {name=l43 lab=n}
C {lab_pin.sym} 540 840 0 1 {name=l44 lab=vss}
T {as MCP} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 840 0 0 {name=MPN1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 870 0 1 {name=l45 lab=an}
C {lab_pin.sym} 920 840 0 0 {name=l46 lab=dn}
C {lab_pin.sym} 960 810 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 960 840 0 1 {name=l48 lab=vdd}
T {n master, drives z, io1 and the replicas} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPN2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l49 lab=dn}
C {lab_pin.sym} 80 1000 0 0 {name=l50 lab=vcp}
C {lab_pin.sym} 120 970 0 1 {name=l51 lab=an}
C {lab_pin.sym} 120 1000 0 1 {name=l52 lab=vdd}
T {low-voltage cascode} 160 940 0 0 0.2 0.2 {}
T {p flip} 0 1160 0 0 0.3 0.3 {}
T {cold stack: flip 0.62 + PMOS pair 0.46 = 1.08 V} 1720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1260 0 0 {name=MPF1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1290 0 1 {name=l53 lab=af}
C {lab_pin.sym} 80 1260 0 0 {name=l54 lab=dp}
C {lab_pin.sym} 120 1230 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 120 1260 0 1 {name=l56 lab=vdd}
T {copy of the p master} 160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1260 0 0 {name=MPF2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1290 0 1 {name=l57 lab=gnf}
C {lab_pin.sym} 500 1260 0 0 {name=l58 lab=vcp}
C {lab_pin.sym} 540 1230 0 1 {name=l59 lab=af}
C {lab_pin.sym} 540 1260 0 1 {name=l60 lab=vdd}
T {cascode} 580 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1260 0 0 {name=MNF1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1230 0 1 {name=l61 lab=bf}
C {lab_pin.sym} 920 1260 0 0 {name=l62 lab=gnf}
C {lab_pin.sym} 960 1290 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 960 1260 0 1 {name=l64 lab=vss}
T {flip master, short for speed} 1000 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=MNF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l65 lab=gnf}
C {lab_pin.sym} 80 1420 0 0 {name=l66 lab=vcn}
C {lab_pin.sym} 120 1450 0 1 {name=l67 lab=bf}
C {lab_pin.sym} 120 1420 0 1 {name=l68 lab=vss}
T {low-voltage cascode} 160 1360 0 0 0.2 0.2 {}
T {z output} 0 1580 0 0 0.3 0.3 {}
T {cold stack: copy 0.15 + cascode 0.54 + z 0.70 to vdd 0.38 = 1.08 V} 1720 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1680 0 0 {name=MPZ1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l69 lab=az}
C {lab_pin.sym} 80 1680 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 120 1650 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 120 1680 0 1 {name=l72 lab=vdd}
T {n copy} 160 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1680 0 0 {name=MPZ2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l73 lab=z}
C {lab_pin.sym} 500 1680 0 0 {name=l74 lab=vcp}
C {lab_pin.sym} 540 1650 0 1 {name=l75 lab=az}
C {lab_pin.sym} 540 1680 0 1 {name=l76 lab=vdd}
T {cascode at the master's Vds} 580 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1680 0 0 {name=MNZ1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l77 lab=bz}
C {lab_pin.sym} 920 1680 0 0 {name=l78 lab=gnf}
C {lab_pin.sym} 960 1710 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 960 1680 0 1 {name=l80 lab=vss}
T {p copy} 1000 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1680 0 0 {name=MNZ2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1650 0 1 {name=l81 lab=z}
C {lab_pin.sym} 1340 1680 0 0 {name=l82 lab=vcn}
C {lab_pin.sym} 1380 1710 0 1 {name=l83 lab=bz}
C {lab_pin.sym} 1380 1680 0 1 {name=l84 lab=vss}
T {cascode at the master's Vds} 1420 1620 0 0 0.2 0.2 {}
T {cascode bias} 0 1840 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1940 0 0 {name=MBPN l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1910 0 1 {name=l85 lab=vcp}
C {lab_pin.sym} 80 1940 0 0 {name=l86 lab=nref}
C {lab_pin.sym} 120 1970 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 120 1940 0 1 {name=l88 lab=vss}
T {10 uA} 160 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1940 0 0 {name=MBPD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1970 0 1 {name=l89 lab=vcp}
C {lab_pin.sym} 500 1940 0 0 {name=l90 lab=vcp}
C {lab_pin.sym} 540 1910 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 540 1940 0 1 {name=l92 lab=vdd}
T {narrow, so vcp sits one Vdsat under the masters' gates} 580 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1940 0 0 {name=MBNP l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1970 0 1 {name=l93 lab=vcn}
C {lab_pin.sym} 1340 1940 0 0 {name=l94 lab=pref}
C {lab_pin.sym} 1380 1910 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 1380 1940 0 1 {name=l96 lab=vdd}
T {10 uA} 1420 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2100 0 0 {name=RBN w=0.5u l=28.8u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2070 0 1 {name=l97 lab=vcn}
C {lab_pin.sym} 100 2130 0 1 {name=l98 lab=vcnd}
T {150 mV more for the flip devices' Vds} 160 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2100 0 0 {name=MBND l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2070 0 1 {name=l99 lab=vcnd}
C {lab_pin.sym} 920 2100 0 0 {name=l100 lab=vcnd}
C {lab_pin.sym} 960 2130 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 960 2100 0 1 {name=l102 lab=vss}
T {vcn diode} 1000 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2260 0 0 {name=CBP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2230 0 1 {name=l103 lab=vcp}
C {lab_pin.sym} 100 2290 0 1 {name=l104 lab=vdd}
T {1 pF, shared by every PMOS cascode of z, io1 and the replicas} 160 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2260 0 0 {name=CBN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 2230 0 1 {name=l105 lab=vcn}
C {lab_pin.sym} 940 2290 0 1 {name=l106 lab=vss}
T {1 pF} 1000 2200 0 0 0.2 0.2 {}
