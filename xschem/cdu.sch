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
T {mismatch per device, sigma(dI/I) = sqrt((gm/I * dVt)^2 + dbeta^2) with the kit's 3.9 and 2.2 mV um (Vt) and 0.5 and 0.33 % um (beta)} 0 0 0 0 0.2 0.2 {}
T {gm/I at tt is 10.7 for the PMOS mirrors and 9.3 for the NMOS flip, so 3 um2 of PMOS gives 1.4 % and 3 um2 of NMOS 2.1 %} 0 30 0 0 0.2 0.2 {}
T {p input, regulated cascode} 0 140 0 0 0.3 0.3 {}
T {cold stack: p 0.25 + MCP 0.22 + master 0.61 = 1.08 V} 1720 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 240 0 0 {name=MSP l=1u w=8.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 210 0 1 {name=l1 lab=p}
C {lab_pin.sym} 80 240 0 0 {name=l2 lab=nref}
C {lab_pin.sym} 120 270 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 120 240 0 1 {name=l4 lab=vss}
T {42 uA, its wider fingers carry more per um than the 2 um nref unit} 160 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 240 0 0 {name=MCP l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 210 0 1 {name=l5 lab=dp}
C {lab_pin.sym} 920 240 0 0 {name=l6 lab=gpc}
C {lab_pin.sym} 960 270 0 1 {name=l7 lab=p}
C {lab_pin.sym} 960 240 0 1 {name=l8 lab=vss}
T {weak inversion for gm, small for the amplifier load} 1000 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 400 0 0 {name=MPP1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 430 0 1 {name=l9 lab=ap}
C {lab_pin.sym} 80 400 0 0 {name=l10 lab=dp}
C {lab_pin.sym} 120 370 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 120 400 0 1 {name=l12 lab=vdd}
T {p master, 3 um2, 1.4 %} 160 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 400 0 0 {name=MPP2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 430 0 1 {name=l13 lab=dp}
C {lab_pin.sym} 500 400 0 0 {name=l14 lab=vcp}
C {lab_pin.sym} 540 370 0 1 {name=l15 lab=ap}
C {lab_pin.sym} 540 400 0 1 {name=l16 lab=vdd}
T {low-voltage cascode} 580 340 0 0 0.2 0.2 {}
T {n input, regulated cascode} 0 560 0 0 0.3 0.3 {}
T {cold stack: n 0.26 + MCN 0.22 + master 0.61 = 1.08 V} 1720 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 660 0 0 {name=MSN l=1u w=8.5u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 630 0 1 {name=l17 lab=n}
C {lab_pin.sym} 80 660 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 120 690 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 120 660 0 1 {name=l20 lab=vss}
T {42 uA} 160 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 660 0 0 {name=MSX l=1u w=14u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 630 0 1 {name=l21 lab=n}
C {lab_pin.sym} 500 660 0 0 {name=l22 lab=nref}
C {lab_pin.sym} 540 690 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 540 660 0 1 {name=l24 lab=vss}
T {70 uA, returns the xp DC that R carries} 580 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 660 0 0 {name=MCN l=0.13u w=16u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 630 0 1 {name=l25 lab=dn}
C {lab_pin.sym} 1340 660 0 0 {name=l26 lab=gnc}
C {lab_pin.sym} 1380 690 0 1 {name=l27 lab=n}
C {lab_pin.sym} 1380 660 0 1 {name=l28 lab=vss}
T {as MCP} 1420 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 820 0 0 {name=MPN1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 850 0 1 {name=l29 lab=an}
C {lab_pin.sym} 80 820 0 0 {name=l30 lab=dn}
C {lab_pin.sym} 120 790 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 120 820 0 1 {name=l32 lab=vdd}
T {n master, drives z, io1 and the replicas, 3 um2, 1.4 %} 160 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 820 0 0 {name=MPN2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 850 0 1 {name=l33 lab=dn}
C {lab_pin.sym} 920 820 0 0 {name=l34 lab=vcp}
C {lab_pin.sym} 960 790 0 1 {name=l35 lab=an}
C {lab_pin.sym} 960 820 0 1 {name=l36 lab=vdd}
T {low-voltage cascode} 1000 760 0 0 0.2 0.2 {}
T {p regulating amplifier} 0 980 0 0 0.3 0.3 {}
T {cold: tail 0.20 + MAP1 0.63 + p 0.25 = 1.08 V, gpa at 0.82 V leaves MLP 0.26 V} 1720 1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1080 0 0 {name=MTP l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1110 0 1 {name=l37 lab=sap}
C {lab_pin.sym} 80 1080 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 120 1050 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 120 1080 0 1 {name=l40 lab=vdd}
T {60 uA tail, six pref units} 160 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1080 0 0 {name=MAP1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1110 0 1 {name=l41 lab=fap}
C {lab_pin.sym} 500 1080 0 0 {name=l42 lab=p}
C {lab_pin.sym} 540 1050 0 1 {name=l43 lab=sap}
C {lab_pin.sym} 540 1080 0 1 {name=l44 lab=sap}
T {40 uA, in a well of its own, as wide as MAN1 for rin_p now that RDP and CDP hold the loop margin, 1.04 um2, 2.2 mV} 580 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1240 0 0 {name=MAP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1270 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 80 1240 0 0 {name=l46 lab=vri}
C {lab_pin.sym} 120 1210 0 1 {name=l47 lab=sap}
C {lab_pin.sym} 120 1240 0 1 {name=l48 lab=sap}
T {20 uA at MAP1's density, 0.52 um2, 3.1 mV, so p sits within 4 mV (one sigma) of vri} 160 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 1400 0 0 {name=CSP model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 100 1370 0 1 {name=l49 lab=sap}
C {lab_pin.sym} 100 1430 0 1 {name=l50 lab=vdd}
T {5 pF, holds the tail node so MAP1 works with its full gm above about 20 MHz} 160 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 1400 0 0 {name=MFP l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 1370 0 1 {name=l51 lab=fap}
C {lab_pin.sym} 920 1400 0 0 {name=l52 lab=nref}
C {lab_pin.sym} 960 1430 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 960 1400 0 1 {name=l54 lab=vss}
T {60 uA, six nref units, so the fold takes 40 uA from MAP1} 1000 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1560 0 0 {name=MKP l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1530 0 1 {name=l55 lab=gpa}
C {lab_pin.sym} 80 1560 0 0 {name=l56 lab=vkn}
C {lab_pin.sym} 120 1590 0 1 {name=l57 lab=fap}
C {lab_pin.sym} 120 1560 0 1 {name=l58 lab=vss}
T {fold cascode, 20 uA} 160 1500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1560 0 0 {name=MLP l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1590 0 1 {name=l59 lab=gpa}
C {lab_pin.sym} 500 1560 0 0 {name=l60 lab=pref}
C {lab_pin.sym} 540 1530 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 540 1560 0 1 {name=l62 lab=vdd}
T {20 uA load, shorter than the unit and with its drain between the fingers for a light output node} 580 1500 0 0 0.2 0.2 {}
T {n regulating amplifier} 0 1720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 1820 0 0 {name=MTN l=1u w=24u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 1850 0 1 {name=l63 lab=san}
C {lab_pin.sym} 80 1820 0 0 {name=l64 lab=pref}
C {lab_pin.sym} 120 1790 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 120 1820 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1820 0 0 {name=MAN1 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 1850 0 1 {name=l67 lab=fan}
C {lab_pin.sym} 500 1820 0 0 {name=l68 lab=n}
C {lab_pin.sym} 540 1790 0 1 {name=l69 lab=san}
C {lab_pin.sym} 540 1820 0 1 {name=l70 lab=san}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1820 0 0 {name=MAN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 1850 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 1820 0 0 {name=l72 lab=vri}
C {lab_pin.sym} 960 1790 0 1 {name=l73 lab=san}
C {lab_pin.sym} 960 1820 0 1 {name=l74 lab=san}
C {sg13g2_pr/cap_cmim.sym} 1360 1820 0 0 {name=CSN model=cap_cmim w=57.7u l=57.7u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 1790 0 1 {name=l75 lab=san}
C {lab_pin.sym} 1360 1850 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1980 0 0 {name=MFN l=1u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 1950 0 1 {name=l77 lab=fan}
C {lab_pin.sym} 80 1980 0 0 {name=l78 lab=nref}
C {lab_pin.sym} 120 2010 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 120 1980 0 1 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1980 0 0 {name=MKN l=0.25u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 1950 0 1 {name=l81 lab=gna}
C {lab_pin.sym} 500 1980 0 0 {name=l82 lab=vkn}
C {lab_pin.sym} 540 2010 0 1 {name=l83 lab=fan}
C {lab_pin.sym} 540 1980 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 1980 0 0 {name=MLN l=0.5u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2010 0 1 {name=l85 lab=gna}
C {lab_pin.sym} 920 1980 0 0 {name=l86 lab=pref}
C {lab_pin.sym} 960 1950 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 960 1980 0 1 {name=l88 lab=vdd}
T {input damping: above its corner the series RC is a resistive shunt on the input, which} 0 2140 0 0 0.3 0.3 {}
T {lowers the cascode loop's gain there with little phase lag at the crossover} 0 2240 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 100 2340 0 0 {name=RDP w=1u l=3u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2310 0 1 {name=l89 lab=p}
C {lab_pin.sym} 100 2370 0 1 {name=l90 lab=dmp}
T {0.8 kOhm, under 1/gm of MCP, so the p loop's gain drops by half or more above the corner and it crosses below 600 MHz, where the fold and p wiring cost less phase} 160 2280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 2500 0 0 {name=CDP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 2470 0 1 {name=l91 lab=dmp}
C {lab_pin.sym} 100 2530 0 1 {name=l92 lab=vss}
T {1 pF, corner near 200 MHz, and only 12 uS of loss on p at 20 MHz, since the loss costs thd} 160 2440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 2660 0 0 {name=RDN w=1u l=5.8u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 2630 0 1 {name=l93 lab=n}
C {lab_pin.sym} 100 2690 0 1 {name=l94 lab=dmn}
T {1.5 kOhm, a lighter shunt than RDP since the rtrim array already loads n} 160 2600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 2660 0 0 {name=CDN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 2630 0 1 {name=l95 lab=dmn}
C {lab_pin.sym} 940 2690 0 1 {name=l96 lab=vss}
T {1 pF, corner near 105 MHz} 1000 2600 0 0 0.2 0.2 {}
T {p flip} 0 2820 0 0 0.3 0.3 {}
T {cold stack: PMOS copy 0.21 + cascode 0.34 + flip 0.53 = 1.08 V} 1720 2840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 2920 0 0 {name=MPF1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 2950 0 1 {name=l97 lab=af}
C {lab_pin.sym} 80 2920 0 0 {name=l98 lab=dp}
C {lab_pin.sym} 120 2890 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 120 2920 0 1 {name=l100 lab=vdd}
T {copy of the p master, 3 um2, 1.4 %} 160 2860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 2920 0 0 {name=MPF2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 2950 0 1 {name=l101 lab=gnf}
C {lab_pin.sym} 920 2920 0 0 {name=l102 lab=vcp}
C {lab_pin.sym} 960 2890 0 1 {name=l103 lab=af}
C {lab_pin.sym} 960 2920 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3080 0 0 {name=MNF1 l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3050 0 1 {name=l105 lab=bf}
C {lab_pin.sym} 80 3080 0 0 {name=l106 lab=gnf}
C {lab_pin.sym} 120 3110 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 120 3080 0 1 {name=l108 lab=vss}
T {flip master, 3 um2, 2.1 %, W/L to keep gnf where 4 um by 0.5 um had it} 160 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 3080 0 0 {name=MNF2 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 3050 0 1 {name=l109 lab=gnf}
C {lab_pin.sym} 920 3080 0 0 {name=l110 lab=vcn}
C {lab_pin.sym} 960 3110 0 1 {name=l111 lab=bf}
C {lab_pin.sym} 960 3080 0 1 {name=l112 lab=vss}
T {low-voltage cascode} 1000 3020 0 0 0.2 0.2 {}
T {z output} 0 3240 0 0 0.3 0.3 {}
T {cold stack: PMOS 0.20 + 0.20, z 0.68, NMOS 0.41 + 0.27 = 1.08 V} 1720 3260 0 0 0.2 0.2 {}
T {z swings 0.12 V at cold, so MPZ2 runs into triode at the top of the swing} 1720 3290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3340 0 0 {name=MPZ1 l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3370 0 1 {name=l113 lab=az}
C {lab_pin.sym} 80 3340 0 0 {name=l114 lab=dn}
C {lab_pin.sym} 120 3310 0 1 {name=l115 lab=vdd}
C {lab_pin.sym} 120 3340 0 1 {name=l116 lab=vdd}
T {n copy, 3 um2, 1.4 %} 160 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 3340 0 0 {name=MPZ2 l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 540 3370 0 1 {name=l117 lab=z}
C {lab_pin.sym} 500 3340 0 0 {name=l118 lab=vcp}
C {lab_pin.sym} 540 3310 0 1 {name=l119 lab=az}
C {lab_pin.sym} 540 3340 0 1 {name=l120 lab=vdd}
T {cascode at the master's Vds} 580 3280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 3500 0 0 {name=MNZ1 l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 3470 0 1 {name=l121 lab=bz}
C {lab_pin.sym} 80 3500 0 0 {name=l122 lab=gnf}
C {lab_pin.sym} 120 3530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 120 3500 0 1 {name=l124 lab=vss}
T {p copy, 3 um2, 2.1 %, against io1's copy it sets most of the phase error's mismatch} 160 3440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 3500 0 0 {name=MNZ2 l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 3470 0 1 {name=l125 lab=z}
C {lab_pin.sym} 1340 3500 0 0 {name=l126 lab=vcn}
C {lab_pin.sym} 1380 3530 0 1 {name=l127 lab=bz}
C {lab_pin.sym} 1380 3500 0 1 {name=l128 lab=vss}
T {cascode at the master's Vds} 1420 3440 0 0 0.2 0.2 {}
T {input reference} 0 3660 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 3760 0 0 {name=MBR l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 3790 0 1 {name=l129 lab=vri}
C {lab_pin.sym} 80 3760 0 0 {name=l130 lab=pref}
C {lab_pin.sym} 120 3730 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 120 3760 0 1 {name=l132 lab=vdd}
T {5 uA} 160 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 3760 0 0 {name=RBR w=0.5u l=100u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3730 0 1 {name=l133 lab=vri}
C {lab_pin.sym} 520 3790 0 1 {name=l134 lab=vss}
T {52 kOhm, p and n near 0.27 V} 580 3700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 3760 0 0 {name=CBR model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 3730 0 1 {name=l135 lab=vri}
C {lab_pin.sym} 1360 3790 0 1 {name=l136 lab=vss}
T {1 pF} 1420 3700 0 0 0.2 0.2 {}
T {fold cascode bias} 0 3920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4020 0 0 {name=MBK l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4050 0 1 {name=l137 lab=vkn}
C {lab_pin.sym} 80 4020 0 0 {name=l138 lab=pref}
C {lab_pin.sym} 120 3990 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 120 4020 0 1 {name=l140 lab=vdd}
T {5 uA} 160 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4020 0 0 {name=RBK w=0.5u l=140u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 3990 0 1 {name=l141 lab=vkn}
C {lab_pin.sym} 520 4050 0 1 {name=l142 lab=vknd}
T {73 kOhm, so MFP keeps 75 mV over Vdsat at ss, 125 C with low rppd, where rin_p peaks} 580 3960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4180 0 0 {name=MBKD l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4150 0 1 {name=l143 lab=vknd}
C {lab_pin.sym} 80 4180 0 0 {name=l144 lab=vknd}
C {lab_pin.sym} 120 4210 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 120 4180 0 1 {name=l146 lab=vss}
T {a quarter of MKP} 160 4120 0 0 0.2 0.2 {}
T {PMOS cascode bias} 0 4340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 4440 0 0 {name=MBPN l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 4410 0 1 {name=l147 lab=vcp}
C {lab_pin.sym} 80 4440 0 0 {name=l148 lab=nref}
C {lab_pin.sym} 120 4470 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 120 4440 0 1 {name=l150 lab=vss}
T {5 uA} 160 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4440 0 0 {name=RBP w=0.5u l=123.1u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4410 0 1 {name=l151 lab=vcpd}
C {lab_pin.sym} 520 4470 0 1 {name=l152 lab=vcp}
T {64 kOhm, 0.22 to 0.24 V of master Vsd, because the narrow diode sits about 70 mV under the cascodes' Vsg} 580 4380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4600 0 0 {name=MBPD l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4630 0 1 {name=l153 lab=vcpd}
C {lab_pin.sym} 80 4600 0 0 {name=l154 lab=vcpd}
C {lab_pin.sym} 120 4570 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 120 4600 0 1 {name=l156 lab=vdd}
T {an eighth of the cascodes} 160 4540 0 0 0.2 0.2 {}
T {NMOS cascode bias} 0 4760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 4860 0 0 {name=MBNP l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 4890 0 1 {name=l157 lab=vcn}
C {lab_pin.sym} 80 4860 0 0 {name=l158 lab=pref}
C {lab_pin.sym} 120 4830 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 120 4860 0 1 {name=l160 lab=vdd}
T {5 uA} 160 4800 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 4860 0 0 {name=RBN w=0.5u l=94u model=rppd body=sub! spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 4830 0 1 {name=l161 lab=vcn}
C {lab_pin.sym} 520 4890 0 1 {name=l162 lab=vcnd}
T {49 kOhm, flip master Vds} 580 4800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 4860 0 0 {name=MBND l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 4830 0 1 {name=l163 lab=vcnd}
C {lab_pin.sym} 920 4860 0 0 {name=l164 lab=vcnd}
C {lab_pin.sym} 960 4890 0 1 {name=l165 lab=vss}
C {lab_pin.sym} 960 4860 0 1 {name=l166 lab=vss}
T {an eighth of the cascodes} 1000 4800 0 0 0.2 0.2 {}
T {decoupling} 0 5020 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 100 5120 0 0 {name=CBP model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 100 5090 0 1 {name=l167 lab=vcp}
C {lab_pin.sym} 100 5150 0 1 {name=l168 lab=vdd}
T {1 pF, shared by every PMOS cascode of z, io1 and the replicas} 160 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 940 5120 0 0 {name=CBN model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 940 5090 0 1 {name=l169 lab=vcn}
C {lab_pin.sym} 940 5150 0 1 {name=l170 lab=vss}
T {1 pF} 1000 5060 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1360 5120 0 0 {name=CBK model=cap_cmim w=12.9u l=12.9u m=1 spiceprefix=X}
C {lab_pin.sym} 1360 5090 0 1 {name=l171 lab=vkn}
C {lab_pin.sym} 1360 5150 0 1 {name=l172 lab=vss}
T {0.25 pF} 1420 5060 0 0 0.2 0.2 {}
T {bias off while en is low} 0 5280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 5380 0 0 {name=MEP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 5410 0 1 {name=l173 lab=enb}
C {lab_pin.sym} 80 5380 0 0 {name=l174 lab=en}
C {lab_pin.sym} 120 5350 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 120 5380 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5380 0 0 {name=MEN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5350 0 1 {name=l177 lab=enb}
C {lab_pin.sym} 500 5380 0 0 {name=l178 lab=en}
C {lab_pin.sym} 540 5410 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 540 5380 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 5380 0 0 {name=MXP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 960 5410 0 1 {name=l181 lab=vcp}
C {lab_pin.sym} 920 5380 0 0 {name=l182 lab=en}
C {lab_pin.sym} 960 5350 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 960 5380 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 5380 0 0 {name=MXN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 5350 0 1 {name=l185 lab=vcn}
C {lab_pin.sym} 1340 5380 0 0 {name=l186 lab=enb}
C {lab_pin.sym} 1380 5410 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1380 5380 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 5540 0 0 {name=MXK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 5510 0 1 {name=l189 lab=vkn}
C {lab_pin.sym} 80 5540 0 0 {name=l190 lab=enb}
C {lab_pin.sym} 120 5570 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 120 5540 0 1 {name=l192 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 5540 0 0 {name=MXA l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 5510 0 1 {name=l193 lab=gpa}
C {lab_pin.sym} 500 5540 0 0 {name=l194 lab=enb}
C {lab_pin.sym} 540 5570 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 540 5540 0 1 {name=l196 lab=vss}
T {input cascodes off} 580 5480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 5540 0 0 {name=MXB l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 960 5510 0 1 {name=l197 lab=gna}
C {lab_pin.sym} 920 5540 0 0 {name=l198 lab=enb}
C {lab_pin.sym} 960 5570 0 1 {name=l199 lab=vss}
C {lab_pin.sym} 960 5540 0 1 {name=l200 lab=vss}
