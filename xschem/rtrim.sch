v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/rtrim.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/rtrim.cells, do not edit} -180 -80 0 0 0.3 0.3 {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=xp}
C {iopin.sym} -180 20 0 0 {name=p2 lab=n}
C {iopin.sym} -180 40 0 0 {name=p3 lab=trim0}
C {iopin.sym} -180 60 0 0 {name=p4 lab=trim1}
C {iopin.sym} -180 80 0 0 {name=p5 lab=trim2}
C {iopin.sym} -180 100 0 0 {name=p6 lab=trim3}
C {iopin.sym} -180 120 0 0 {name=p7 lab=trim4}
C {iopin.sym} -180 140 0 0 {name=p8 lab=vdd}
C {iopin.sym} -180 160 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sub.sym} -180 220 0 0 {name=l0 lab=sub!}
T {rppd substrate is the global sub!, tie it to vss at the top level} 1720 0 0 0 0.2 0.2 {}
T {chain at cold: xp 0.5 V, tap4 0.35 V worst (code 15), n 0.3 V} 1720 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 100 0 0 {name=RF w=1u l=14.08u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 70 0 1 {name=l1 lab=xp}
C {lab_pin.sym} 100 130 0 1 {name=l2 lab=tap4}
T {RF: 3690 ohm with its 70 ohm heads, w=1u keeps every rppd near 1 fF on xp} 160 20 0 0 0.2 0.2 {}
T {placed at xp so no switch node sits on the swinging end} 160 40 0 0 0.2 0.2 {}
T {R00-R07: 8 units in parallel = 80 ohm} 1720 260 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 1720 290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 340 0 0 {name=R00 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 310 0 1 {name=l3 lab=tap0}
C {lab_pin.sym} 100 370 0 1 {name=l4 lab=n}
C {sg13g2_pr/rppd.sym} 520 340 0 0 {name=R01 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 310 0 1 {name=l5 lab=tap0}
C {lab_pin.sym} 520 370 0 1 {name=l6 lab=n}
C {sg13g2_pr/rppd.sym} 940 340 0 0 {name=R02 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 310 0 1 {name=l7 lab=tap0}
C {lab_pin.sym} 940 370 0 1 {name=l8 lab=n}
C {sg13g2_pr/rppd.sym} 1360 340 0 0 {name=R03 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 310 0 1 {name=l9 lab=tap0}
C {lab_pin.sym} 1360 370 0 1 {name=l10 lab=n}
C {sg13g2_pr/rppd.sym} 100 500 0 0 {name=R04 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 470 0 1 {name=l11 lab=tap0}
C {lab_pin.sym} 100 530 0 1 {name=l12 lab=n}
C {sg13g2_pr/rppd.sym} 520 500 0 0 {name=R05 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 470 0 1 {name=l13 lab=tap0}
C {lab_pin.sym} 520 530 0 1 {name=l14 lab=n}
C {sg13g2_pr/rppd.sym} 940 500 0 0 {name=R06 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 470 0 1 {name=l15 lab=tap0}
C {lab_pin.sym} 940 530 0 1 {name=l16 lab=n}
C {sg13g2_pr/rppd.sym} 1360 500 0 0 {name=R07 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 470 0 1 {name=l17 lab=tap0}
C {lab_pin.sym} 1360 530 0 1 {name=l18 lab=n}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 680 0 0 {name=MS0 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 650 0 1 {name=l19 lab=tap0}
C {lab_pin.sym} 80 680 0 0 {name=l20 lab=on0}
C {lab_pin.sym} 120 710 0 1 {name=l21 lab=n}
C {lab_pin.sym} 120 680 0 1 {name=l22 lab=vss}
T {MS0: 120u/0.13u, 14 ohm at cold against the 25 ohm limit} 160 600 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 680 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 710 0 1 {name=l23 lab=on0}
C {lab_pin.sym} 920 680 0 0 {name=l24 lab=trim0}
C {lab_pin.sym} 960 650 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 960 680 0 1 {name=l26 lab=vdd}
T {MP0/MN0: small static inverter, only holds the MS0 gate} 1000 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l27 lab=on0}
C {lab_pin.sym} 80 840 0 0 {name=l28 lab=trim0}
C {lab_pin.sym} 120 870 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 120 840 0 1 {name=l30 lab=vss}
T {R10-R13: 4 units in parallel = 160 ohm} 1720 1000 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 1720 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1080 0 0 {name=R10 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1050 0 1 {name=l31 lab=tap1}
C {lab_pin.sym} 100 1110 0 1 {name=l32 lab=tap0}
C {sg13g2_pr/rppd.sym} 520 1080 0 0 {name=R11 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1050 0 1 {name=l33 lab=tap1}
C {lab_pin.sym} 520 1110 0 1 {name=l34 lab=tap0}
C {sg13g2_pr/rppd.sym} 940 1080 0 0 {name=R12 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 1050 0 1 {name=l35 lab=tap1}
C {lab_pin.sym} 940 1110 0 1 {name=l36 lab=tap0}
C {sg13g2_pr/rppd.sym} 1360 1080 0 0 {name=R13 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1360 1050 0 1 {name=l37 lab=tap1}
C {lab_pin.sym} 1360 1110 0 1 {name=l38 lab=tap0}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MS1 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l39 lab=tap1}
C {lab_pin.sym} 80 1260 0 0 {name=l40 lab=on1}
C {lab_pin.sym} 120 1290 0 1 {name=l41 lab=tap0}
C {lab_pin.sym} 120 1260 0 1 {name=l42 lab=vss}
T {MS1: as MS0, source within 3 mV of n} 160 1180 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1260 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1290 0 1 {name=l43 lab=on1}
C {lab_pin.sym} 920 1260 0 0 {name=l44 lab=trim1}
C {lab_pin.sym} 960 1230 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 960 1260 0 1 {name=l46 lab=vdd}
T {MP1/MN1: small static inverter, only holds the MS1 gate} 1000 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1420 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1390 0 1 {name=l47 lab=on1}
C {lab_pin.sym} 80 1420 0 0 {name=l48 lab=trim1}
C {lab_pin.sym} 120 1450 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 120 1420 0 1 {name=l50 lab=vss}
T {R20-R21: 2 units in parallel = 320 ohm} 1720 1580 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 1720 1610 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 1680 0 0 {name=R20 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1650 0 1 {name=l51 lab=tap2}
C {lab_pin.sym} 100 1710 0 1 {name=l52 lab=tap1}
C {sg13g2_pr/rppd.sym} 520 1680 0 0 {name=R21 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 1650 0 1 {name=l53 lab=tap2}
C {lab_pin.sym} 520 1710 0 1 {name=l54 lab=tap1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1680 0 0 {name=MS2 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1650 0 1 {name=l55 lab=tap2}
C {lab_pin.sym} 920 1680 0 0 {name=l56 lab=on2}
C {lab_pin.sym} 960 1710 0 1 {name=l57 lab=tap1}
C {lab_pin.sym} 960 1680 0 1 {name=l58 lab=vss}
T {MS2: as MS0, source within 10 mV of n} 1000 1600 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1000 1620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1840 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1870 0 1 {name=l59 lab=on2}
C {lab_pin.sym} 80 1840 0 0 {name=l60 lab=trim2}
C {lab_pin.sym} 120 1810 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 120 1840 0 1 {name=l62 lab=vdd}
T {MP2/MN2: small static inverter, only holds the MS2 gate} 160 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1840 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1810 0 1 {name=l63 lab=on2}
C {lab_pin.sym} 920 1840 0 0 {name=l64 lab=trim2}
C {lab_pin.sym} 960 1870 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 960 1840 0 1 {name=l66 lab=vss}
T {R30: one unit = 640 ohm} 1720 2000 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 1720 2030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2100 0 0 {name=R30 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2070 0 1 {name=l67 lab=tap3}
C {lab_pin.sym} 100 2130 0 1 {name=l68 lab=tap2}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2100 0 0 {name=MS3 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l69 lab=tap3}
C {lab_pin.sym} 500 2100 0 0 {name=l70 lab=on3}
C {lab_pin.sym} 540 2130 0 1 {name=l71 lab=tap2}
C {lab_pin.sym} 540 2100 0 1 {name=l72 lab=vss}
T {MS3: as MS0, source within 25 mV of n, 16 ohm at cold} 580 2020 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 580 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2260 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2290 0 1 {name=l73 lab=on3}
C {lab_pin.sym} 80 2260 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 120 2230 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 120 2260 0 1 {name=l76 lab=vdd}
T {MP3/MN3: small static inverter, only holds the MS3 gate} 160 2200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2260 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2230 0 1 {name=l77 lab=on3}
C {lab_pin.sym} 920 2260 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 960 2290 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 960 2260 0 1 {name=l80 lab=vss}
T {R40-R41: 2 units in series = 1280 ohm} 1720 2420 0 0 0.2 0.2 {}
T {unit 1u x 2.22u = 640 ohm, 11% of it in the heads. One geometry for all so every step tracks} 1720 2450 0 0 0.2 0.2 {}
T {the off MS4 drain is most of C(xp) at code 16 (7 of 8 fF), so keep it no wider} 1720 2480 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 1720 2510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2520 0 0 {name=R40 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2490 0 1 {name=l81 lab=tap4}
C {lab_pin.sym} 100 2550 0 1 {name=l82 lab=mid4}
C {sg13g2_pr/rppd.sym} 520 2520 0 0 {name=R41 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 2490 0 1 {name=l83 lab=mid4}
C {lab_pin.sym} 520 2550 0 1 {name=l84 lab=tap3}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2520 0 0 {name=MS4 l=0.13u w=160u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2490 0 1 {name=l85 lab=tap4}
C {lab_pin.sym} 920 2520 0 0 {name=l86 lab=on4}
C {lab_pin.sym} 960 2550 0 1 {name=l87 lab=tap3}
C {lab_pin.sym} 960 2520 0 1 {name=l88 lab=vss}
T {MS4: 160u/0.13u, source up to 0.35 V (code 15), Vgs 0.73 V at cold, 14 ohm} 1000 2440 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1000 2460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2680 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2710 0 1 {name=l89 lab=on4}
C {lab_pin.sym} 80 2680 0 0 {name=l90 lab=trim4}
C {lab_pin.sym} 120 2650 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 120 2680 0 1 {name=l92 lab=vdd}
T {MP4/MN4: small static inverter, only holds the MS4 gate} 160 2620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 2680 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 2650 0 1 {name=l93 lab=on4}
C {lab_pin.sym} 920 2680 0 0 {name=l94 lab=trim4}
C {lab_pin.sym} 960 2710 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 960 2680 0 1 {name=l96 lab=vss}
