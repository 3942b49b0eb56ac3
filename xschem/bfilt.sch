v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/bfilt.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/bfilt.cells, do not edit} -180 -80 0 0 0.3 0.3 {}
C {iopin.sym} -180 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -180 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -180 40 0 0 {name=p3 lab=hold}
C {iopin.sym} -180 60 0 0 {name=p4 lab=nref}
C {iopin.sym} -180 80 0 0 {name=p5 lab=pref}
C {iopin.sym} -180 100 0 0 {name=p6 lab=nrefc}
C {iopin.sym} -180 120 0 0 {name=p7 lab=prefc}
C {sg13g2_pr/sub.sym} -180 180 0 0 {name=l0 lab=sub!}
T {POTQ bias-line filter: nref and pref reach the core through 400 kOhm, and the core's own gates} 1720 0 0 0 0.2 0.2 {}
T {(about 0.6 pF on each line) are the capacitor, about 240 ns} 1720 30 0 0 0.2 0.2 {}
T {an iref step then moves the core's DC levels (xp, z, the cascode lines) over a few hundred ns} 1720 60 0 0 0.2 0.2 {}
T {rather than about 50 ns, slow against 1/f0, so it no longer kicks the oscillation} 1720 90 0 0 0.2 0.2 {}
T {the gates of the core draw no DC, so the lines sit at the bias block's levels} 1720 120 0 0 0.2 0.2 {}
T {no capacitor is added: 0.5 pF more on each line slowed pref while hold was high, so the agc's} 1720 150 0 0 0.2 0.2 {}
T {preset reached vtail late and the oscillation fell to 23 uA after its first overshoot} 1720 180 0 0 0.2 0.2 {}
T {the resistors stay shorted through hold and about 0.7 us after it, so the start-up sees the bias} 1720 210 0 0 0.2 0.2 {}
T {block's lines and the filter joins once they have settled} 1720 240 0 0 0.2 0.2 {}
T {rppd body is the global sub!, the top level ties it to vss} 1720 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 80 0 0 {name=MPH l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 110 0 1 {name=l1 lab=holdb}
C {lab_pin.sym} 100 80 0 0 {name=l2 lab=hold}
C {lab_pin.sym} 140 50 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 140 80 0 1 {name=l4 lab=vdd}
T {min length} 180 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 80 0 0 {name=MNH l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 50 0 1 {name=l5 lab=holdb}
C {lab_pin.sym} 520 80 0 0 {name=l6 lab=hold}
C {lab_pin.sym} 560 110 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 560 80 0 1 {name=l8 lab=vss}
T {bypass, held for about 0.7 us after hold falls} 0 380 0 0 0.3 0.3 {}
T {MNS carries about 0.9 uA rather than 1/16 of a unit, so CD falls from vdd to the first inverter's} 1720 400 0 0 0.2 0.2 {}
T {threshold (0.46 to 0.65 V) in 0.56 to 0.81 us over the corners} 1720 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 480 0 0 {name=MPR l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 510 0 1 {name=l9 lab=late}
C {lab_pin.sym} 100 480 0 0 {name=l10 lab=holdb}
C {lab_pin.sym} 140 450 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 140 480 0 1 {name=l12 lab=vdd}
T {resets late while hold is high} 180 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 480 0 0 {name=MNS l=4u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 450 0 1 {name=l13 lab=late}
C {lab_pin.sym} 940 480 0 0 {name=l14 lab=nref}
C {lab_pin.sym} 980 510 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 980 480 0 1 {name=l16 lab=vss}
T {about 0.9 uA} 1020 420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1380 480 0 0 {name=CD model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1380 450 0 1 {name=l17 lab=late}
C {lab_pin.sym} 1380 510 0 1 {name=l18 lab=vss}
T {1 pF} 1440 420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 640 0 0 {name=MPI1 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 670 0 1 {name=l19 lab=bypassb}
C {lab_pin.sym} 100 640 0 0 {name=l20 lab=late}
C {lab_pin.sym} 140 610 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 140 640 0 1 {name=l22 lab=vdd}
T {long, for the slow edge on late} 180 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 640 0 0 {name=MNI1 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 610 0 1 {name=l23 lab=bypassb}
C {lab_pin.sym} 940 640 0 0 {name=l24 lab=late}
C {lab_pin.sym} 980 670 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 980 640 0 1 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 640 0 0 {name=MPI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l27 lab=bypass}
C {lab_pin.sym} 1360 640 0 0 {name=l28 lab=bypassb}
C {lab_pin.sym} 1400 610 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 1400 640 0 1 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 800 0 0 {name=MNI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 770 0 1 {name=l31 lab=bypass}
C {lab_pin.sym} 100 800 0 0 {name=l32 lab=bypassb}
C {lab_pin.sym} 140 830 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 140 800 0 1 {name=l34 lab=vss}
T {nref line} 0 960 0 0 0.3 0.3 {}
T {the core's nref gates add about 0.6 pF (65 um^2)} 1720 980 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1060 0 0 {name=RFN w=0.5u l=770u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1030 0 1 {name=l35 lab=nref}
C {lab_pin.sym} 120 1090 0 1 {name=l36 lab=nrefc}
T {400 kOhm} 180 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1060 0 0 {name=MNBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1030 0 1 {name=l37 lab=nrefc}
C {lab_pin.sym} 520 1060 0 0 {name=l38 lab=bypass}
C {lab_pin.sym} 560 1090 0 1 {name=l39 lab=nref}
C {lab_pin.sym} 560 1060 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1060 0 0 {name=MPBN l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1090 0 1 {name=l41 lab=nrefc}
C {lab_pin.sym} 940 1060 0 0 {name=l42 lab=bypassb}
C {lab_pin.sym} 980 1030 0 1 {name=l43 lab=nref}
C {lab_pin.sym} 980 1060 0 1 {name=l44 lab=vdd}
T {pref line} 0 1220 0 0 0.3 0.3 {}
T {the core's pref gates add about 0.6 pF (64 um^2), most of it to vdd through the PMOS sources} 1720 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1320 0 0 {name=RFP w=0.5u l=770u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 120 1290 0 1 {name=l45 lab=pref}
C {lab_pin.sym} 120 1350 0 1 {name=l46 lab=prefc}
T {400 kOhm} 180 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 1320 0 0 {name=MNBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 560 1290 0 1 {name=l47 lab=prefc}
C {lab_pin.sym} 520 1320 0 0 {name=l48 lab=bypass}
C {lab_pin.sym} 560 1350 0 1 {name=l49 lab=pref}
C {lab_pin.sym} 560 1320 0 1 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1320 0 0 {name=MPBP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1350 0 1 {name=l51 lab=prefc}
C {lab_pin.sym} 940 1320 0 0 {name=l52 lab=bypassb}
C {lab_pin.sym} 980 1290 0 1 {name=l53 lab=pref}
C {lab_pin.sym} 980 1320 0 1 {name=l54 lab=vdd}
