v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/ota.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/ota.cells, do not edit} -180 -80 0 0 0.3 0.3 {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 40 0 0 {name=p3 lab=z}
C {iopin.sym} -180 60 0 0 {name=p4 lab=xp}
C {iopin.sym} -180 80 0 0 {name=p5 lab=io2}
C {iopin.sym} -180 100 0 0 {name=p6 lab=vtail}
C {iopin.sym} -180 120 0 0 {name=p7 lab=hold}
C {iopin.sym} -180 140 0 0 {name=p8 lab=pref}
C {iopin.sym} -180 160 0 0 {name=p9 lab=nref}
C {sg13g2_pr/sub.sym} -180 220 0 0 {name=l0 lab=sub!}
T {reference gate and z hold level} 0 0 0 0 0.3 0.3 {}
T {cold: vref 0.73 = tail 0.18 + pair Vgs 0.55} 1720 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MPV l=1u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=vref}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=pref}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {20 uA, two pref units} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 100 0 0 {name=RVH w=1u l=40u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 70 0 1 {name=l5 lab=vref}
C {lab_pin.sym} 520 130 0 1 {name=l6 lab=vhd}
T {10.4 kOhm puts the hold level 0.2 V under vref, which kicks z on release} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MNV l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l7 lab=vhd}
C {lab_pin.sym} 80 260 0 0 {name=l8 lab=vref}
C {lab_pin.sym} 120 290 0 1 {name=l9 lab=vsr}
C {lab_pin.sym} 120 260 0 1 {name=l10 lab=vss}
T {one pair finger, so vref tracks the pair's Vgs} 160 200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 260 0 0 {name=RVS w=1u l=34.6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 230 0 1 {name=l11 lab=vsr}
C {lab_pin.sym} 940 290 0 1 {name=l12 lab=vss}
T {9 kOhm, 0.18 V of tail headroom} 1000 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 420 0 0 {name=CV model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 390 0 1 {name=l13 lab=vref}
C {lab_pin.sym} 100 450 0 1 {name=l14 lab=vss}
T {2 pF, holds vref against the pairs' gate coupling} 160 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 420 0 0 {name=MHZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 390 0 1 {name=l15 lab=z}
C {lab_pin.sym} 920 420 0 0 {name=l16 lab=hold}
C {lab_pin.sym} 960 450 0 1 {name=l17 lab=vhd}
C {lab_pin.sym} 960 420 0 1 {name=l18 lab=vss}
T {z hold while en is low or bias not ready} 1000 360 0 0 0.2 0.2 {}
T {xp pair, degenerated, outputs from the drain} 0 580 0 0 0.3 0.3 {}
T {cold stack: tail 0.19 + pair 0.16 + cascode 0.38 + xp 0.73, then 0.09 V for the PMOS cascode (34 mV into triode) and 0.26 V for the sources} 1720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MXA l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 80 680 0 0 {name=l20 lab=z}
C {lab_pin.sym} 120 710 0 1 {name=l21 lab=sxa}
C {lab_pin.sym} 120 680 0 1 {name=l22 lab=vss}
T {wide, so Rs sets most of Gm} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 680 0 0 {name=MXB l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 650 0 1 {name=l23 lab=dxb}
C {lab_pin.sym} 500 680 0 0 {name=l24 lab=vref}
C {lab_pin.sym} 540 710 0 1 {name=l25 lab=sxb}
C {lab_pin.sym} 540 680 0 1 {name=l26 lab=vss}
C {sg13g2_pr/rppd.sym} 940 680 0 0 {name=RXS w=2u l=11.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 650 0 1 {name=l27 lab=sxa}
C {lab_pin.sym} 940 710 0 1 {name=l28 lab=sxb}
T {1.5 kOhm degeneration} 1000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 680 0 0 {name=MTXA l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 650 0 1 {name=l29 lab=sxa}
C {lab_pin.sym} 1340 680 0 0 {name=l30 lab=vtail}
C {lab_pin.sym} 1380 710 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1380 680 0 1 {name=l32 lab=vss}
T {four tail units} 1420 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MTXB l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l33 lab=sxb}
C {lab_pin.sym} 80 840 0 0 {name=l34 lab=vtail}
C {lab_pin.sym} 120 870 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 840 0 0 {name=MCX l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 810 0 1 {name=l37 lab=xp}
C {lab_pin.sym} 500 840 0 0 {name=l38 lab=vcx}
C {lab_pin.sym} 540 870 0 1 {name=l39 lab=dxb}
C {lab_pin.sym} 540 840 0 1 {name=l40 lab=vss}
T {cascode, keeps Rx high and the drain out of xp's swing} 580 780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1000 0 0 {name=MPXT l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1030 0 1 {name=l41 lab=xa}
C {lab_pin.sym} 80 1000 0 0 {name=l42 lab=ptail}
C {lab_pin.sym} 120 970 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 120 1000 0 1 {name=l44 lab=vdd}
T {cancels the tail DC, tracks the agc} 160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1000 0 0 {name=MPXS l=0.5u w=28u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1030 0 1 {name=l45 lab=xa}
C {lab_pin.sym} 920 1000 0 0 {name=l46 lab=pxs}
C {lab_pin.sym} 960 970 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 960 1000 0 1 {name=l48 lab=vdd}
T {70 uA of xp DC through R} 1000 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1160 0 0 {name=MPXC l=0.13u w=64u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1190 0 1 {name=l49 lab=xp}
C {lab_pin.sym} 80 1160 0 0 {name=l50 lab=vco}
C {lab_pin.sym} 120 1130 0 1 {name=l51 lab=xa}
C {lab_pin.sym} 120 1160 0 1 {name=l52 lab=vdd}
T {wide for a low Vsg at 170 uA} 160 1100 0 0 0.2 0.2 {}
T {io2 pair, four times the xp pair} 0 1320 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=MIA l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 80 1420 0 0 {name=l54 lab=z}
C {lab_pin.sym} 120 1450 0 1 {name=l55 lab=sia}
C {lab_pin.sym} 120 1420 0 1 {name=l56 lab=vss}
T {4 x MXA} 160 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1420 0 0 {name=MIB l=0.13u w=128u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1390 0 1 {name=l57 lab=dib}
C {lab_pin.sym} 500 1420 0 0 {name=l58 lab=vref}
C {lab_pin.sym} 540 1450 0 1 {name=l59 lab=sib}
C {lab_pin.sym} 540 1420 0 1 {name=l60 lab=vss}
T {4 x MXB} 580 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 1420 0 0 {name=RIS w=8u l=11.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1390 0 1 {name=l61 lab=sia}
C {lab_pin.sym} 940 1450 0 1 {name=l62 lab=sib}
T {375 Ohm, a quarter of RXS} 1000 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 1420 0 0 {name=MTIA l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 1390 0 1 {name=l63 lab=sia}
C {lab_pin.sym} 1340 1420 0 0 {name=l64 lab=vtail}
C {lab_pin.sym} 1380 1450 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1380 1420 0 1 {name=l66 lab=vss}
T {sixteen tail units} 1420 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1580 0 0 {name=MTIB l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l67 lab=sib}
C {lab_pin.sym} 80 1580 0 0 {name=l68 lab=vtail}
C {lab_pin.sym} 120 1610 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 120 1580 0 1 {name=l70 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1580 0 0 {name=MCI l=0.13u w=64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1550 0 1 {name=l71 lab=io2}
C {lab_pin.sym} 500 1580 0 0 {name=l72 lab=vcx}
C {lab_pin.sym} 540 1610 0 1 {name=l73 lab=dib}
C {lab_pin.sym} 540 1580 0 1 {name=l74 lab=vss}
T {4 x MCX} 580 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1580 0 0 {name=MPIT l=0.5u w=128u ng=32 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1610 0 1 {name=l75 lab=ia}
C {lab_pin.sym} 920 1580 0 0 {name=l76 lab=ptail}
C {lab_pin.sym} 960 1550 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 960 1580 0 1 {name=l78 lab=vdd}
T {cancels the tail DC} 1000 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 1580 0 0 {name=MPIC l=0.13u w=128u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 1610 0 1 {name=l79 lab=io2}
C {lab_pin.sym} 1340 1580 0 0 {name=l80 lab=vco}
C {lab_pin.sym} 1380 1550 0 1 {name=l81 lab=ia}
C {lab_pin.sym} 1380 1580 0 1 {name=l82 lab=vdd}
T {cascode} 1420 1520 0 0 0.2 0.2 {}
T {tail replica for the PMOS sources} 0 1740 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1840 0 0 {name=MRP l=0.13u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1810 0 1 {name=l83 lab=ptail}
C {lab_pin.sym} 80 1840 0 0 {name=l84 lab=vref}
C {lab_pin.sym} 120 1870 0 1 {name=l85 lab=srep}
C {lab_pin.sym} 120 1840 0 1 {name=l86 lab=vss}
T {one pair finger, so the replica tail sits at the tails' Vds} 160 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1840 0 0 {name=MTR l=0.5u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1810 0 1 {name=l87 lab=srep}
C {lab_pin.sym} 920 1840 0 0 {name=l88 lab=vtail}
C {lab_pin.sym} 960 1870 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 960 1840 0 1 {name=l90 lab=vss}
T {one tail unit, a quarter of It} 1000 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2000 0 0 {name=MPTD l=0.5u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2030 0 1 {name=l91 lab=ptail}
C {lab_pin.sym} 80 2000 0 0 {name=l92 lab=ptail}
C {lab_pin.sym} 120 1970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 120 2000 0 1 {name=l94 lab=vdd}
T {two fingers of MPXT} 160 1940 0 0 0.2 0.2 {}
T {xp DC source line} 0 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2260 0 0 {name=MNXD l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2230 0 1 {name=l95 lab=pxs}
C {lab_pin.sym} 80 2260 0 0 {name=l96 lab=nref}
C {lab_pin.sym} 120 2290 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 120 2260 0 1 {name=l98 lab=vss}
T {one nref unit} 160 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2260 0 0 {name=MPXD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2290 0 1 {name=l99 lab=pxs}
C {lab_pin.sym} 500 2260 0 0 {name=l100 lab=pxs}
C {lab_pin.sym} 540 2230 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 540 2260 0 1 {name=l102 lab=vdd}
T {one finger of MPXS, lower Vdsat than the pref line} 580 2200 0 0 0.2 0.2 {}
T {cascode bias} 0 2420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2520 0 0 {name=MBX l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2550 0 1 {name=l103 lab=vcx}
C {lab_pin.sym} 80 2520 0 0 {name=l104 lab=pref}
C {lab_pin.sym} 120 2490 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 120 2520 0 1 {name=l106 lab=vdd}
T {10 uA} 160 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 2520 0 0 {name=RBX w=0.5u l=62u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2490 0 1 {name=l107 lab=vcx}
C {lab_pin.sym} 520 2550 0 1 {name=l108 lab=vcxd}
T {32 kOhm above the diode} 580 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2520 0 0 {name=MBXD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2490 0 1 {name=l109 lab=vcxd}
C {lab_pin.sym} 920 2520 0 0 {name=l110 lab=vcxd}
C {lab_pin.sym} 960 2550 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 960 2520 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2520 0 0 {name=MBO l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2490 0 1 {name=l113 lab=vco}
C {lab_pin.sym} 1340 2520 0 0 {name=l114 lab=nref}
C {lab_pin.sym} 1380 2550 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 1380 2520 0 1 {name=l116 lab=vss}
T {10 uA} 1420 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2680 0 0 {name=RBO w=0.5u l=38.4u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2650 0 1 {name=l117 lab=vcod}
C {lab_pin.sym} 100 2710 0 1 {name=l118 lab=vco}
T {20 kOhm under the diode} 160 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 2680 0 0 {name=MBOD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 2710 0 1 {name=l119 lab=vcod}
C {lab_pin.sym} 500 2680 0 0 {name=l120 lab=vcod}
C {lab_pin.sym} 540 2650 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 540 2680 0 1 {name=l122 lab=vdd}
T {bias decoupling} 0 2840 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 2940 0 0 {name=CBX model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2910 0 1 {name=l123 lab=vcx}
C {lab_pin.sym} 100 2970 0 1 {name=l124 lab=vss}
T {1 pF, the cascode gates would follow the drains through Cgd} 160 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2940 0 0 {name=CBO model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 2910 0 1 {name=l125 lab=vco}
C {lab_pin.sym} 940 2970 0 1 {name=l126 lab=vdd}
T {1 pF} 1000 2880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 3100 0 0 {name=CBT model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 3070 0 1 {name=l127 lab=ptail}
C {lab_pin.sym} 100 3130 0 1 {name=l128 lab=vdd}
T {1 pF, 64 um of gate on this line} 160 3040 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 3100 0 0 {name=CBV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 3070 0 1 {name=l129 lab=vtail}
C {lab_pin.sym} 940 3130 0 1 {name=l130 lab=vss}
T {1 pF} 1000 3040 0 0 0.2 0.2 {}
