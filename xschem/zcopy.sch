v {xschem version=3.4.7 file_version=1.2
* typed out by xschem/typeset.py from xschem/cells/zcopy.cells, do not edit
}
G {}
K {}
V {}
S {}
E {}
T {typed out by xschem/typeset.py from xschem/cells/zcopy.cells, do not edit} -160 -80 0 0 0.3 0.3 {}
C {iopin.sym} -160 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -160 20 0 0 {name=p2 lab=vss}
C {iopin.sym} -160 40 0 0 {name=p3 lab=dn}
C {iopin.sym} -160 60 0 0 {name=p4 lab=gnf}
C {iopin.sym} -160 80 0 0 {name=p5 lab=vcp}
C {iopin.sym} -160 100 0 0 {name=p6 lab=vcn}
C {iopin.sym} -160 120 0 0 {name=p7 lab=io1}
C {iopin.sym} -160 140 0 0 {name=p8 lab=rep1}
C {iopin.sym} -160 160 0 0 {name=p9 lab=rep2}
T {io1, four copies of the z devices} 0 0 0 0 0.3 0.3 {}
T {cold: io1 at 0.54 V, PMOS copy 0.21 + cascode 0.33, NMOS copy 0.25 + cascode 0.29} 1720 20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 100 0 0 {name=MPO1A l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 130 0 1 {name=l1 lab=ao1}
C {lab_pin.sym} 60 100 0 0 {name=l2 lab=dn}
C {lab_pin.sym} 100 70 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 100 100 0 1 {name=l4 lab=vdd}
T {as MPZ1 in cdu, 12 um2 over the four, 0.7 %} 140 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 100 0 0 {name=MPO1B l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 130 0 1 {name=l5 lab=ao1}
C {lab_pin.sym} 900 100 0 0 {name=l6 lab=dn}
C {lab_pin.sym} 940 70 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 940 100 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 100 0 0 {name=MPO1C l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 130 0 1 {name=l9 lab=ao1}
C {lab_pin.sym} 1320 100 0 0 {name=l10 lab=dn}
C {lab_pin.sym} 1360 70 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1360 100 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 260 0 0 {name=MPO1D l=0.25u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 290 0 1 {name=l13 lab=ao1}
C {lab_pin.sym} 60 260 0 0 {name=l14 lab=dn}
C {lab_pin.sym} 100 230 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 100 260 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 260 0 0 {name=MPO2A l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 290 0 1 {name=l17 lab=io1}
C {lab_pin.sym} 480 260 0 0 {name=l18 lab=vcp}
C {lab_pin.sym} 520 230 0 1 {name=l19 lab=ao1}
C {lab_pin.sym} 520 260 0 1 {name=l20 lab=vdd}
T {cascode biased like z's} 560 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 260 0 0 {name=MPO2B l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 940 290 0 1 {name=l21 lab=io1}
C {lab_pin.sym} 900 260 0 0 {name=l22 lab=vcp}
C {lab_pin.sym} 940 230 0 1 {name=l23 lab=ao1}
C {lab_pin.sym} 940 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 260 0 0 {name=MPO2C l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1360 290 0 1 {name=l25 lab=io1}
C {lab_pin.sym} 1320 260 0 0 {name=l26 lab=vcp}
C {lab_pin.sym} 1360 230 0 1 {name=l27 lab=ao1}
C {lab_pin.sym} 1360 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 420 0 0 {name=MPO2D l=0.25u w=16u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 450 0 1 {name=l29 lab=io1}
C {lab_pin.sym} 60 420 0 0 {name=l30 lab=vcp}
C {lab_pin.sym} 100 390 0 1 {name=l31 lab=ao1}
C {lab_pin.sym} 100 420 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=MNO1A l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 390 0 1 {name=l33 lab=bo1}
C {lab_pin.sym} 480 420 0 0 {name=l34 lab=gnf}
C {lab_pin.sym} 520 450 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 520 420 0 1 {name=l36 lab=vss}
T {as MNZ1 in cdu, 12 um2 over the four, 1.05 %} 560 360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 420 0 0 {name=MNO1B l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 390 0 1 {name=l37 lab=bo1}
C {lab_pin.sym} 1320 420 0 0 {name=l38 lab=gnf}
C {lab_pin.sym} 1360 450 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1360 420 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 580 0 0 {name=MNO1C l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 550 0 1 {name=l41 lab=bo1}
C {lab_pin.sym} 60 580 0 0 {name=l42 lab=gnf}
C {lab_pin.sym} 100 610 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 100 580 0 1 {name=l44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 580 0 0 {name=MNO1D l=0.7u w=4.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 550 0 1 {name=l45 lab=bo1}
C {lab_pin.sym} 480 580 0 0 {name=l46 lab=gnf}
C {lab_pin.sym} 520 610 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 520 580 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 580 0 0 {name=MNO2A l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 550 0 1 {name=l49 lab=io1}
C {lab_pin.sym} 900 580 0 0 {name=l50 lab=vcn}
C {lab_pin.sym} 940 610 0 1 {name=l51 lab=bo1}
C {lab_pin.sym} 940 580 0 1 {name=l52 lab=vss}
T {cascode biased like z's} 980 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 580 0 0 {name=MNO2B l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 550 0 1 {name=l53 lab=io1}
C {lab_pin.sym} 1320 580 0 0 {name=l54 lab=vcn}
C {lab_pin.sym} 1360 610 0 1 {name=l55 lab=bo1}
C {lab_pin.sym} 1360 580 0 1 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 80 740 0 0 {name=MNO2C l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 100 710 0 1 {name=l57 lab=io1}
C {lab_pin.sym} 60 740 0 0 {name=l58 lab=vcn}
C {lab_pin.sym} 100 770 0 1 {name=l59 lab=bo1}
C {lab_pin.sym} 100 740 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 740 0 0 {name=MNO2D l=0.25u w=12u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 710 0 1 {name=l61 lab=io1}
C {lab_pin.sym} 480 740 0 0 {name=l62 lab=vcn}
C {lab_pin.sym} 520 770 0 1 {name=l63 lab=bo1}
C {lab_pin.sym} 520 740 0 1 {name=l64 lab=vss}
T {agc comparator replica, half of z} 0 900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1000 0 0 {name=MPR1 l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1030 0 1 {name=l65 lab=ar1}
C {lab_pin.sym} 60 1000 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 100 970 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 100 1000 0 1 {name=l68 lab=vdd}
T {1.5 um2, 2.0 %} 140 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=MPR2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l69 lab=rep1}
C {lab_pin.sym} 480 1000 0 0 {name=l70 lab=vcp}
C {lab_pin.sym} 520 970 0 1 {name=l71 lab=ar1}
C {lab_pin.sym} 520 1000 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1000 0 0 {name=MNR1 l=0.7u w=2.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 970 0 1 {name=l73 lab=br1}
C {lab_pin.sym} 900 1000 0 0 {name=l74 lab=gnf}
C {lab_pin.sym} 940 1030 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 940 1000 0 1 {name=l76 lab=vss}
T {1.5 um2, 3.0 %} 980 940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1000 0 0 {name=MNR2 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 970 0 1 {name=l77 lab=rep1}
C {lab_pin.sym} 1320 1000 0 0 {name=l78 lab=vcn}
C {lab_pin.sym} 1360 1030 0 1 {name=l79 lab=br1}
C {lab_pin.sym} 1360 1000 0 1 {name=l80 lab=vss}
T {fast-attack replica, half of z} 0 1160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 80 1260 0 0 {name=MPS1 l=0.25u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 100 1290 0 1 {name=l81 lab=as1}
C {lab_pin.sym} 60 1260 0 0 {name=l82 lab=dn}
C {lab_pin.sym} 100 1230 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 100 1260 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1260 0 0 {name=MPS2 l=0.25u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l85 lab=rep2}
C {lab_pin.sym} 480 1260 0 0 {name=l86 lab=vcp}
C {lab_pin.sym} 520 1230 0 1 {name=l87 lab=as1}
C {lab_pin.sym} 520 1260 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 1260 0 0 {name=MNS1 l=0.7u w=2.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 940 1230 0 1 {name=l89 lab=bs1}
C {lab_pin.sym} 900 1260 0 0 {name=l90 lab=gnf}
C {lab_pin.sym} 940 1290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 940 1260 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1260 0 0 {name=MNS2 l=0.25u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1360 1230 0 1 {name=l93 lab=rep2}
C {lab_pin.sym} 1320 1260 0 0 {name=l94 lab=vcn}
C {lab_pin.sym} 1360 1290 0 1 {name=l95 lab=bs1}
C {lab_pin.sym} 1360 1260 0 1 {name=l96 lab=vss}
