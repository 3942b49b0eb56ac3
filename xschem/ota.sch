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
C {iopin.sym} -180 40 0 0 {name=p3 lab=en}
C {iopin.sym} -180 60 0 0 {name=p4 lab=z}
C {iopin.sym} -180 80 0 0 {name=p5 lab=xp}
C {iopin.sym} -180 100 0 0 {name=p6 lab=io2}
C {iopin.sym} -180 120 0 0 {name=p7 lab=vtail}
C {iopin.sym} -180 140 0 0 {name=p8 lab=hold}
C {iopin.sym} -180 160 0 0 {name=p9 lab=pref}
C {iopin.sym} -180 180 0 0 {name=p10 lab=nref}
C {sg13g2_pr/sub.sym} -180 240 0 0 {name=l0 lab=sub!}
T {enable} 0 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 100 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 130 0 1 {name=l1 lab=enb}
C {lab_pin.sym} 80 100 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 100 0 1 {name=l4 lab=vdd}
T {min length} 160 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 100 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 70 0 1 {name=l5 lab=enb}
C {lab_pin.sym} 500 100 0 0 {name=l6 lab=en}
C {lab_pin.sym} 540 130 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 540 100 0 1 {name=l8 lab=vss}
T {min length} 580 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MOV l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 70 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 920 100 0 0 {name=l10 lab=enb}
C {lab_pin.sym} 960 130 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 960 100 0 1 {name=l12 lab=vss}
T {holds vref, and with it the hold level, at vss while en is low} 1000 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 260 0 0 {name=MOX l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 230 0 1 {name=l13 lab=vcx}
C {lab_pin.sym} 80 260 0 0 {name=l14 lab=enb}
C {lab_pin.sym} 120 290 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 120 260 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 260 0 0 {name=MOG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 230 0 1 {name=l17 lab=vtail}
C {lab_pin.sym} 500 260 0 0 {name=l18 lab=enb}
C {lab_pin.sym} 540 290 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 540 260 0 1 {name=l20 lab=vss}
T {tails off while en is low, so the operating point needs no transient fallback} 580 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1360 260 0 0 {name=MOO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 290 0 1 {name=l21 lab=vco}
C {lab_pin.sym} 1340 260 0 0 {name=l22 lab=en}
C {lab_pin.sym} 1380 230 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1380 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 420 0 0 {name=MOT l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 450 0 1 {name=l25 lab=ptail}
C {lab_pin.sym} 80 420 0 0 {name=l26 lab=en}
C {lab_pin.sym} 120 390 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 120 420 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MOS l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 450 0 1 {name=l29 lab=pxs}
C {lab_pin.sym} 500 420 0 0 {name=l30 lab=en}
C {lab_pin.sym} 540 390 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 540 420 0 1 {name=l32 lab=vdd}
T {reference gate and z hold level} 0 580 0 0 0.3 0.3 {}
T {cold: vref 0.74 = tail 0.2 + pair Vgs 0.54, z sits at about 0.70 V} 1720 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 680 0 0 {name=MPV l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 710 0 1 {name=l33 lab=vref}
C {lab_pin.sym} 80 680 0 0 {name=l34 lab=pref}
C {lab_pin.sym} 120 650 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 120 680 0 1 {name=l36 lab=vdd}
T {10 uA, one pref unit} 160 620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 680 0 0 {name=RVH w=1u l=80u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 650 0 1 {name=l37 lab=vref}
C {lab_pin.sym} 520 710 0 1 {name=l38 lab=vhd}
T {20.8 kOhm puts the hold level 0.2 V under vref, which kicks z on release} 580 620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 840 0 0 {name=MNV l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 810 0 1 {name=l39 lab=vhd}
C {lab_pin.sym} 80 840 0 0 {name=l40 lab=vref}
C {lab_pin.sym} 120 870 0 1 {name=l41 lab=vsr}
C {lab_pin.sym} 120 840 0 1 {name=l42 lab=vss}
T {one pair finger at the pair's current density} 160 780 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 840 0 0 {name=RVS w=1u l=76.9u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 810 0 1 {name=l43 lab=vsr}
C {lab_pin.sym} 940 870 0 1 {name=l44 lab=vss}
T {20 kOhm, 0.2 V of tail headroom} 1000 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1000 0 0 {name=CV model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 100 970 0 1 {name=l45 lab=vref}
C {lab_pin.sym} 100 1030 0 1 {name=l46 lab=vss}
T {2 pF, holds vref against the pairs' gate coupling} 160 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1000 0 0 {name=MHZ l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 970 0 1 {name=l47 lab=z}
C {lab_pin.sym} 920 1000 0 0 {name=l48 lab=hold}
C {lab_pin.sym} 960 1030 0 1 {name=l49 lab=vhd}
C {lab_pin.sym} 960 1000 0 1 {name=l50 lab=vss}
T {z hold while en is low or bias not ready} 1000 940 0 0 0.2 0.2 {}
T {xp pair, degenerated, outputs from the drain} 0 1160 0 0 0.3 0.3 {}
T {cold stack: tail 0.19 + pair 0.15 + cascode 0.28 = xp 0.62 at the trough, PMOS pair 0.26 V above the crest} 1720 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1260 0 0 {name=MXA l=0.13u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1230 0 1 {name=l51 lab=dxa}
C {lab_pin.sym} 80 1260 0 0 {name=l52 lab=z}
C {lab_pin.sym} 120 1290 0 1 {name=l53 lab=sxa}
C {lab_pin.sym} 120 1260 0 1 {name=l54 lab=vss}
T {wide, weak inversion for a low Vgs at cold} 160 1200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1260 0 0 {name=MXB l=0.13u w=64u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1230 0 1 {name=l55 lab=dxb}
C {lab_pin.sym} 920 1260 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 960 1290 0 1 {name=l57 lab=sxb}
C {lab_pin.sym} 960 1260 0 1 {name=l58 lab=vss}
C {sg13g2_pr/rppd.sym} 100 1420 0 0 {name=RXS w=2u l=7.2u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1390 0 1 {name=l59 lab=sxa}
C {lab_pin.sym} 100 1450 0 1 {name=l60 lab=sxb}
T {0.96 kOhm, four times RIS, low enough for the gm that the drawn core needs at slow} 160 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1580 0 0 {name=MTXA l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1550 0 1 {name=l61 lab=sxa}
C {lab_pin.sym} 80 1580 0 0 {name=l62 lab=vtail}
C {lab_pin.sym} 120 1610 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 120 1580 0 1 {name=l64 lab=vss}
T {four tail units, m = 0.5 at regulation, h3 near 1.3 %} 160 1520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1580 0 0 {name=MTXB l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1550 0 1 {name=l65 lab=sxb}
C {lab_pin.sym} 920 1580 0 0 {name=l66 lab=vtail}
C {lab_pin.sym} 960 1610 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 960 1580 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1740 0 0 {name=MCX l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1710 0 1 {name=l69 lab=xp}
C {lab_pin.sym} 80 1740 0 0 {name=l70 lab=vcx}
C {lab_pin.sym} 120 1770 0 1 {name=l71 lab=dxb}
C {lab_pin.sym} 120 1740 0 1 {name=l72 lab=vss}
T {cascode, keeps Rx high and the drain out of xp's swing} 160 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1740 0 0 {name=MPXT l=0.5u w=64u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1770 0 1 {name=l73 lab=xa}
C {lab_pin.sym} 920 1740 0 0 {name=l74 lab=ptail}
C {lab_pin.sym} 960 1710 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 960 1740 0 1 {name=l76 lab=vdd}
T {cancels the tail DC, two MPTD copies} 1000 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1900 0 0 {name=MPXS l=0.5u w=51.8u ng=7 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1930 0 1 {name=l77 lab=xa}
C {lab_pin.sym} 80 1900 0 0 {name=l78 lab=pxs}
C {lab_pin.sym} 120 1870 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 120 1900 0 1 {name=l80 lab=vdd}
T {64 uA of xp DC, trimmed against the n input's sink so the xp pair sits balanced} 160 1840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1900 0 0 {name=MPXC l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1930 0 1 {name=l81 lab=xp}
C {lab_pin.sym} 920 1900 0 0 {name=l82 lab=vco}
C {lab_pin.sym} 960 1870 0 1 {name=l83 lab=xa}
C {lab_pin.sym} 960 1900 0 1 {name=l84 lab=vdd}
T {io2 pair, four times the xp pair} 0 2060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2160 0 0 {name=MIA l=0.13u w=256u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2130 0 1 {name=l85 lab=dia}
C {lab_pin.sym} 80 2160 0 0 {name=l86 lab=z}
C {lab_pin.sym} 120 2190 0 1 {name=l87 lab=sia}
C {lab_pin.sym} 120 2160 0 1 {name=l88 lab=vss}
T {4 x MXA} 160 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2160 0 0 {name=MIB l=0.13u w=256u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l89 lab=dib}
C {lab_pin.sym} 500 2160 0 0 {name=l90 lab=vref}
C {lab_pin.sym} 540 2190 0 1 {name=l91 lab=sib}
C {lab_pin.sym} 540 2160 0 1 {name=l92 lab=vss}
T {4 x MXB} 580 2100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2320 0 0 {name=RIS w=8u l=8.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2290 0 1 {name=l93 lab=sia}
C {lab_pin.sym} 100 2350 0 1 {name=l94 lab=sib}
T {0.28 kOhm, about 18 % over RXS/4, which takes enough off io2 to centre the ratio over the corners} 160 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 2320 0 0 {name=MTIA l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 2290 0 1 {name=l95 lab=sia}
C {lab_pin.sym} 1340 2320 0 0 {name=l96 lab=vti}
C {lab_pin.sym} 1380 2350 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 1380 2320 0 1 {name=l98 lab=vss}
T {sixteen tail units} 1420 2260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 2480 0 0 {name=MTIB l=0.5u w=80u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 2450 0 1 {name=l99 lab=sib}
C {lab_pin.sym} 80 2480 0 0 {name=l100 lab=vti}
C {lab_pin.sym} 120 2510 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 120 2480 0 1 {name=l102 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 2480 0 0 {name=MCI l=0.13u w=48u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 2450 0 1 {name=l103 lab=io2}
C {lab_pin.sym} 500 2480 0 0 {name=l104 lab=vcx}
C {lab_pin.sym} 540 2510 0 1 {name=l105 lab=dib}
C {lab_pin.sym} 540 2480 0 1 {name=l106 lab=vss}
T {4 x MCX} 580 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2480 0 0 {name=MPIT l=0.5u w=250.88u ng=64 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2510 0 1 {name=l107 lab=ia}
C {lab_pin.sym} 920 2480 0 0 {name=l108 lab=ptail}
C {lab_pin.sym} 960 2450 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 960 2480 0 1 {name=l110 lab=vdd}
T {4 x MPXT less 2 %, which centres io2 DC over the corners} 1000 2420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2640 0 0 {name=MPIC l=0.13u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2670 0 1 {name=l111 lab=io2}
C {lab_pin.sym} 80 2640 0 0 {name=l112 lab=vco}
C {lab_pin.sym} 120 2610 0 1 {name=l113 lab=ia}
C {lab_pin.sym} 120 2640 0 1 {name=l114 lab=vdd}
T {small, so io2 carries about the drain capacitance of io1} 160 2580 0 0 0.2 0.2 {}
T {tail coupling neutralization} 0 2800 0 0 0.3 0.3 {}
T {The z-side sources follow z and pull the tail gates through the tails' Cgd, which the one-unit agc master} 1720 2820 0 0 0.2 0.2 {}
T {cannot hold at 20 MHz. The z-side drains swing against z, so a capacitor from each of them feeds the} 1720 2850 0 0 0.2 0.2 {}
T {opposite charge back. CNX just cancels the xp tails' share, so the loop's own tails stay quiet. The io2} 1720 2880 0 0 0.2 0.2 {}
T {tails sit on vti behind RTI, and MNI drives vti past neutral, so it leads z and takes the lag of io2's} 1720 2910 0 0 0.2 0.2 {}
T {path (the pair's cascode node, the pin and, on the drawn core, their wiring) off io2 without adding h2} 1720 2940 0 0 0.2 0.2 {}
T {to io1. MNI is the overlap capacitance of an NMOS with its drain and source on dia, so it follows the} 1720 2970 0 0 0.2 0.2 {}
T {tails' Cgd over the MOS corners, where a cmim moves by 10 % with the passives. Its channel stays off} 1720 3000 0 0 0.2 0.2 {}
T {(gate 0.9 V under its drain and source), so its capacitance hardly moves with dia's swing.} 1720 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2900 0 0 {name=RTI w=0.5u l=19u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2870 0 1 {name=l115 lab=vtail}
C {lab_pin.sym} 100 2930 0 1 {name=l116 lab=vti}
T {10 kOhm, a 25 MHz pole that the agc loop never sees} 160 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 940 2900 0 0 {name=RXL w=0.5u l=4u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 940 2870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 940 2930 0 1 {name=l118 lab=dxa}
T {2.1 kOhm, four times RIL} 1000 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 3060 0 0 {name=RIL w=2u l=4u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 3030 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 100 3090 0 1 {name=l120 lab=dia}
T {0.52 kOhm, about 55 mV against z at regulation} 160 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 3060 0 0 {name=CNX model=cap_cmim w=2u l=2u m=1 spiceprefix=X}
C {lab_pin.sym} 940 3030 0 1 {name=l121 lab=dxa}
C {lab_pin.sym} 940 3090 0 1 {name=l122 lab=vtail}
T {6 fF} 1000 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3220 0 0 {name=MNI l=0.13u w=70u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3190 0 1 {name=l123 lab=dia}
C {lab_pin.sym} 80 3220 0 0 {name=l124 lab=vti}
C {lab_pin.sym} 120 3250 0 1 {name=l125 lab=dia}
C {lab_pin.sym} 120 3220 0 1 {name=l126 lab=vss}
T {52 fF of overlap at tt, which centres the phase error between fast and slow on the drawn core} 160 3160 0 0 0.2 0.2 {}
T {tail replica for the PMOS sources} 0 3380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3480 0 0 {name=MRP l=0.13u w=32u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3450 0 1 {name=l127 lab=ptail}
C {lab_pin.sym} 80 3480 0 0 {name=l128 lab=vref}
C {lab_pin.sym} 120 3510 0 1 {name=l129 lab=srep}
C {lab_pin.sym} 120 3480 0 1 {name=l130 lab=vss}
T {two pair fingers, so the replica tail sits at the tails' Vds} 160 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3480 0 0 {name=MTR l=0.5u w=10u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3450 0 1 {name=l131 lab=srep}
C {lab_pin.sym} 920 3480 0 0 {name=l132 lab=vtail}
C {lab_pin.sym} 960 3510 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 960 3480 0 1 {name=l134 lab=vss}
T {two tail units, 5 um2, about 2 % against the 32 io2 tail units} 1000 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3640 0 0 {name=MPTD l=0.5u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3670 0 1 {name=l135 lab=ptd}
C {lab_pin.sym} 80 3640 0 0 {name=l136 lab=ptail}
C {lab_pin.sym} 120 3610 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 120 3640 0 1 {name=l138 lab=vdd}
T {wide for a low Vdsat in every copy, 16 um2} 160 3580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 3640 0 0 {name=MPTC l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 3670 0 1 {name=l139 lab=ptail}
C {lab_pin.sym} 920 3640 0 0 {name=l140 lab=vco}
C {lab_pin.sym} 960 3610 0 1 {name=l141 lab=ptd}
C {lab_pin.sym} 960 3640 0 1 {name=l142 lab=vdd}
T {at MPXC's current density, so MPTD sits at the Vds of MPXT and MPIT} 1000 3580 0 0 0.2 0.2 {}
T {xp DC source line} 0 3800 0 0 0.3 0.3 {}
T {io2 DC is four times the error between MPXS and the n input's sink, so both sit at matched Vds} 1720 3820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3900 0 0 {name=MNXD l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3870 0 1 {name=l143 lab=nxd}
C {lab_pin.sym} 80 3900 0 0 {name=l144 lab=nref}
C {lab_pin.sym} 120 3930 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 120 3900 0 1 {name=l146 lab=vss}
T {four nref units, 8 um2, 1.7 %, because io2 DC carries four times MPXS's error} 160 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3900 0 0 {name=MNXC l=0.13u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3870 0 1 {name=l147 lab=pxs}
C {lab_pin.sym} 920 3900 0 0 {name=l148 lab=vcx}
C {lab_pin.sym} 960 3930 0 1 {name=l149 lab=nxd}
C {lab_pin.sym} 960 3900 0 1 {name=l150 lab=vss}
T {holds MNXD near the n input's Vds} 1000 3840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4060 0 0 {name=MPXD l=0.5u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4090 0 1 {name=l151 lab=pxd}
C {lab_pin.sym} 80 4060 0 0 {name=l152 lab=pxs}
C {lab_pin.sym} 120 4030 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 120 4060 0 1 {name=l154 lab=vdd}
T {four MPXS fingers at 40 uA} 160 4000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4060 0 0 {name=MPDC l=0.13u w=24u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4090 0 1 {name=l155 lab=pxs}
C {lab_pin.sym} 500 4060 0 0 {name=l156 lab=vco}
C {lab_pin.sym} 540 4030 0 1 {name=l157 lab=pxd}
C {lab_pin.sym} 540 4060 0 1 {name=l158 lab=vdd}
T {at MPXC's current density, so MPXD sits at MPXS's Vds} 580 4000 0 0 0.2 0.2 {}
T {cascode bias} 0 4220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4320 0 0 {name=MBX l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4350 0 1 {name=l159 lab=vcx}
C {lab_pin.sym} 80 4320 0 0 {name=l160 lab=pref}
C {lab_pin.sym} 120 4290 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 120 4320 0 1 {name=l162 lab=vdd}
T {5 uA, half a pref unit} 160 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4320 0 0 {name=RBX w=0.5u l=154.5u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4290 0 1 {name=l163 lab=vcx}
C {lab_pin.sym} 520 4350 0 1 {name=l164 lab=vcxd}
T {80 kOhm above the diode} 580 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4320 0 0 {name=MBXD l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4290 0 1 {name=l165 lab=vcxd}
C {lab_pin.sym} 920 4320 0 0 {name=l166 lab=vcxd}
C {lab_pin.sym} 960 4350 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 960 4320 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 4320 0 0 {name=MBO l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 4290 0 1 {name=l169 lab=vco}
C {lab_pin.sym} 1340 4320 0 0 {name=l170 lab=nref}
C {lab_pin.sym} 1380 4350 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1380 4320 0 1 {name=l172 lab=vss}
T {5 uA, half an nref unit} 1420 4260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 4480 0 0 {name=RBO w=0.5u l=82.6u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 4450 0 1 {name=l173 lab=vcod}
C {lab_pin.sym} 100 4510 0 1 {name=l174 lab=vco}
T {43 kOhm under the diode} 160 4420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 4480 0 0 {name=MBOD l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 4510 0 1 {name=l175 lab=vcod}
C {lab_pin.sym} 500 4480 0 0 {name=l176 lab=vcod}
C {lab_pin.sym} 540 4450 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 540 4480 0 1 {name=l178 lab=vdd}
T {bias decoupling} 0 4640 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 4740 0 0 {name=CBX model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 4710 0 1 {name=l179 lab=vcx}
C {lab_pin.sym} 100 4770 0 1 {name=l180 lab=vss}
T {1 pF, the cascode gates would follow the drains through Cgd} 160 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 4740 0 0 {name=CBO model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 4710 0 1 {name=l181 lab=vco}
C {lab_pin.sym} 940 4770 0 1 {name=l182 lab=vdd}
T {1 pF} 1000 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 4740 0 0 {name=CBT model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 4710 0 1 {name=l183 lab=ptail}
C {lab_pin.sym} 1360 4770 0 1 {name=l184 lab=vdd}
T {1 pF} 1420 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 4900 0 0 {name=CBV model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 4870 0 1 {name=l185 lab=vtail}
C {lab_pin.sym} 100 4930 0 1 {name=l186 lab=vss}
T {1 pF} 160 4840 0 0 0.2 0.2 {}
