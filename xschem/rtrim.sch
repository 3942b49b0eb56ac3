v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 0 {name=p1 lab=xp}
C {iopin.sym} -400 -680 0 0 {name=p2 lab=n}
C {iopin.sym} -400 -660 0 0 {name=p3 lab=trim0}
C {iopin.sym} -400 -640 0 0 {name=p4 lab=trim1}
C {iopin.sym} -400 -620 0 0 {name=p5 lab=trim2}
C {iopin.sym} -400 -600 0 0 {name=p6 lab=trim3}
C {iopin.sym} -400 -580 0 0 {name=p7 lab=trim4}
C {iopin.sym} -400 -560 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 -540 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sub.sym} -400 -460 0 0 {name=l0 lab=sub!}
T {rppd substrate is the global sub!, tie it to vss at the top level} -380 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=RF w=1u l=14.08u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -680 0 1 {name=l1 lab=xp}
C {lab_pin.sym} 0 -620 0 1 {name=l2 lab=tap4}
T {RF: 3690 ohm with its 70 ohm heads, w=1u keeps every rppd near 1 fF on xp} 40 -670 0 0 0.2 0.2 {}
T {placed at xp so no switch node sits on the swinging end} 40 -650 0 0 0.2 0.2 {}
T {chain at cold: xp 0.5 V, tap4 0.35 V worst (code 15), n 0.3 V} 40 -630 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 550 0 0 {name=R00 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 520 0 1 {name=l3 lab=tap0}
C {lab_pin.sym} 0 580 0 1 {name=l4 lab=n}
C {sg13g2_pr/rppd.sym} 140 550 0 0 {name=R01 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 520 0 1 {name=l5 lab=tap0}
C {lab_pin.sym} 140 580 0 1 {name=l6 lab=n}
C {sg13g2_pr/rppd.sym} 280 550 0 0 {name=R02 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 520 0 1 {name=l7 lab=tap0}
C {lab_pin.sym} 280 580 0 1 {name=l8 lab=n}
C {sg13g2_pr/rppd.sym} 420 550 0 0 {name=R03 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 520 0 1 {name=l9 lab=tap0}
C {lab_pin.sym} 420 580 0 1 {name=l10 lab=n}
C {sg13g2_pr/rppd.sym} 560 550 0 0 {name=R04 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 520 0 1 {name=l11 lab=tap0}
C {lab_pin.sym} 560 580 0 1 {name=l12 lab=n}
C {sg13g2_pr/rppd.sym} 700 550 0 0 {name=R05 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 520 0 1 {name=l13 lab=tap0}
C {lab_pin.sym} 700 580 0 1 {name=l14 lab=n}
C {sg13g2_pr/rppd.sym} 840 550 0 0 {name=R06 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 840 520 0 1 {name=l15 lab=tap0}
C {lab_pin.sym} 840 580 0 1 {name=l16 lab=n}
C {sg13g2_pr/rppd.sym} 980 550 0 0 {name=R07 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 980 520 0 1 {name=l17 lab=tap0}
C {lab_pin.sym} 980 580 0 1 {name=l18 lab=n}
T {R00-R07: 8 units in parallel = 80 ohm} 0 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 550 0 0 {name=MS0 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 520 0 1 {name=l19 lab=tap0}
C {lab_pin.sym} 1180 550 0 0 {name=l20 lab=on0}
C {lab_pin.sym} 1220 580 0 1 {name=l21 lab=n}
C {lab_pin.sym} 1220 550 0 1 {name=l22 lab=vss}
T {MS0: 120u/0.13u, 14 ohm at cold against the 25 ohm limit} 1260 490 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1260 510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 490 0 0 {name=MP0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 460 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2280 490 0 0 {name=l24 lab=trim0}
C {lab_pin.sym} 2320 520 0 1 {name=l25 lab=on0}
C {lab_pin.sym} 2320 490 0 1 {name=l26 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 610 0 0 {name=MN0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 580 0 1 {name=l27 lab=on0}
C {lab_pin.sym} 2280 610 0 0 {name=l28 lab=trim0}
C {lab_pin.sym} 2320 640 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 2320 610 0 1 {name=l30 lab=vss}
T {MP0/MN0: small static inverter, only holds the MS0 gate} 2360 480 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 2360 600 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 300 0 0 {name=R10 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 270 0 1 {name=l31 lab=tap1}
C {lab_pin.sym} 0 330 0 1 {name=l32 lab=tap0}
C {sg13g2_pr/rppd.sym} 140 300 0 0 {name=R11 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 270 0 1 {name=l33 lab=tap1}
C {lab_pin.sym} 140 330 0 1 {name=l34 lab=tap0}
C {sg13g2_pr/rppd.sym} 280 300 0 0 {name=R12 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 280 270 0 1 {name=l35 lab=tap1}
C {lab_pin.sym} 280 330 0 1 {name=l36 lab=tap0}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R13 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 270 0 1 {name=l37 lab=tap1}
C {lab_pin.sym} 420 330 0 1 {name=l38 lab=tap0}
T {R10-R13: 4 units in parallel = 160 ohm} 0 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MS1 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l39 lab=tap1}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=on1}
C {lab_pin.sym} 1220 330 0 1 {name=l41 lab=tap0}
C {lab_pin.sym} 1220 300 0 1 {name=l42 lab=vss}
T {MS1: as MS0, source within 3 mV of n} 1260 240 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1260 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 240 0 0 {name=MP1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 210 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2280 240 0 0 {name=l44 lab=trim1}
C {lab_pin.sym} 2320 270 0 1 {name=l45 lab=on1}
C {lab_pin.sym} 2320 240 0 1 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 360 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 330 0 1 {name=l47 lab=on1}
C {lab_pin.sym} 2280 360 0 0 {name=l48 lab=trim1}
C {lab_pin.sym} 2320 390 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 2320 360 0 1 {name=l50 lab=vss}
T {MP1/MN1: small static inverter, only holds the MS1 gate} 2360 230 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 2360 350 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 50 0 0 {name=R20 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 20 0 1 {name=l51 lab=tap2}
C {lab_pin.sym} 0 80 0 1 {name=l52 lab=tap1}
C {sg13g2_pr/rppd.sym} 140 50 0 0 {name=R21 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 20 0 1 {name=l53 lab=tap2}
C {lab_pin.sym} 140 80 0 1 {name=l54 lab=tap1}
T {R20-R21: 2 units in parallel = 320 ohm} 0 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 50 0 0 {name=MS2 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 20 0 1 {name=l55 lab=tap2}
C {lab_pin.sym} 1180 50 0 0 {name=l56 lab=on2}
C {lab_pin.sym} 1220 80 0 1 {name=l57 lab=tap1}
C {lab_pin.sym} 1220 50 0 1 {name=l58 lab=vss}
T {MS2: as MS0, source within 10 mV of n} 1260 -10 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1260 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -10 0 0 {name=MP2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -40 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2280 -10 0 0 {name=l60 lab=trim2}
C {lab_pin.sym} 2320 20 0 1 {name=l61 lab=on2}
C {lab_pin.sym} 2320 -10 0 1 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 110 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 80 0 1 {name=l63 lab=on2}
C {lab_pin.sym} 2280 110 0 0 {name=l64 lab=trim2}
C {lab_pin.sym} 2320 140 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2320 110 0 1 {name=l66 lab=vss}
T {MP2/MN2: small static inverter, only holds the MS2 gate} 2360 -20 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 2360 100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=R30 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 1 {name=l67 lab=tap3}
C {lab_pin.sym} 0 -170 0 1 {name=l68 lab=tap2}
T {R30: one unit = 640 ohm} 0 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MS3 l=0.13u w=120u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 1 {name=l69 lab=tap3}
C {lab_pin.sym} 1180 -200 0 0 {name=l70 lab=on3}
C {lab_pin.sym} 1220 -170 0 1 {name=l71 lab=tap2}
C {lab_pin.sym} 1220 -200 0 1 {name=l72 lab=vss}
T {MS3: as MS0, source within 25 mV of n, 16 ohm at cold} 1260 -260 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1260 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -260 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -290 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 2280 -260 0 0 {name=l74 lab=trim3}
C {lab_pin.sym} 2320 -230 0 1 {name=l75 lab=on3}
C {lab_pin.sym} 2320 -260 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -140 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -170 0 1 {name=l77 lab=on3}
C {lab_pin.sym} 2280 -140 0 0 {name=l78 lab=trim3}
C {lab_pin.sym} 2320 -110 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 2320 -140 0 1 {name=l80 lab=vss}
T {MP3/MN3: small static inverter, only holds the MS3 gate} 2360 -270 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 2360 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=R40 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -480 0 1 {name=l81 lab=tap4}
C {lab_pin.sym} 0 -420 0 1 {name=l82 lab=mid4}
C {sg13g2_pr/rppd.sym} 140 -450 0 0 {name=R41 w=1u l=2.22u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 140 -480 0 1 {name=l83 lab=mid4}
C {lab_pin.sym} 140 -420 0 1 {name=l84 lab=tap3}
T {R40-R41: 2 units in series = 1280 ohm} 0 -390 0 0 0.2 0.2 {}
T {unit 1u x 2.22u = 640 ohm, 11% of it in the heads. One geometry for all so every step tracks} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -450 0 0 {name=MS4 l=0.13u w=160u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -480 0 1 {name=l85 lab=tap4}
C {lab_pin.sym} 1180 -450 0 0 {name=l86 lab=on4}
C {lab_pin.sym} 1220 -420 0 1 {name=l87 lab=tap3}
C {lab_pin.sym} 1220 -450 0 1 {name=l88 lab=vss}
T {MS4: 160u/0.13u, source up to 0.35 V (code 15), Vgs 0.73 V at cold, 14 ohm} 1260 -510 0 0 0.2 0.2 {}
T {min L for Ron, even ng puts the smaller drain on the upper tap, Vds under 1 mV} 1260 -490 0 0 0.2 0.2 {}
T {the off MS4 drain is most of C(xp) at code 16 (7 of 8 fF), so keep it no wider} 0 -350 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -510 0 0 {name=MP4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -540 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 2280 -510 0 0 {name=l90 lab=trim4}
C {lab_pin.sym} 2320 -480 0 1 {name=l91 lab=on4}
C {lab_pin.sym} 2320 -510 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -390 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 -420 0 1 {name=l93 lab=on4}
C {lab_pin.sym} 2280 -390 0 0 {name=l94 lab=trim4}
C {lab_pin.sym} 2320 -360 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2320 -390 0 1 {name=l96 lab=vss}
T {MP4/MN4: small static inverter, only holds the MS4 gate} 2360 -520 0 0 0.2 0.2 {}
T {stack at cold: one device across 1.08 V} 2360 -400 0 0 0.2 0.2 {}
