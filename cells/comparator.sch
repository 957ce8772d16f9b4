v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator} -400 -400 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=CLKC}
C {devices/ipin.sym} -400 -100 0 0 {name=p6 lab=VBN}
C {devices/opin.sym} -400 -60 0 0 {name=p7 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MT0 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit, same as bias diode} -40 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} -20 1100 0 1 {name=l2 lab=VBN}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l3 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1100 0 0 {name=MT1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 160 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 1070 0 0 {name=l5 lab=TAIL}
C {devices/lab_pin.sym} 180 1100 0 1 {name=l6 lab=VBN}
C {devices/lab_pin.sym} 220 1130 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 1100 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1100 0 0 {name=MT2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 360 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l9 lab=TAIL}
C {devices/lab_pin.sym} 380 1100 0 1 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1100 0 0 {name=MT3 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 560 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 1070 0 0 {name=l13 lab=TAIL}
C {devices/lab_pin.sym} 580 1100 0 1 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 620 1130 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 620 1100 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1100 0 0 {name=MT4 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 760 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l17 lab=TAIL}
C {devices/lab_pin.sym} 780 1100 0 1 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1100 0 0 {name=MT5 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 960 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1020 1070 0 0 {name=l21 lab=TAIL}
C {devices/lab_pin.sym} 980 1100 0 1 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1020 1130 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1020 1100 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1100 0 0 {name=MT6 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 1160 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l25 lab=TAIL}
C {devices/lab_pin.sym} 1180 1100 0 1 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1100 0 0 {name=MT7 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 1360 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1420 1070 0 0 {name=l29 lab=TAIL}
C {devices/lab_pin.sym} 1380 1100 0 1 {name=l30 lab=VBN}
C {devices/lab_pin.sym} 1420 1130 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1420 1100 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1100 0 0 {name=MT8 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 1560 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l33 lab=TAIL}
C {devices/lab_pin.sym} 1580 1100 0 1 {name=l34 lab=VBN}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1100 0 0 {name=MT9 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 uA unit} 1760 1145 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 1070 0 0 {name=l37 lab=TAIL}
C {devices/lab_pin.sym} 1780 1100 0 1 {name=l38 lab=VBN}
C {devices/lab_pin.sym} 1820 1130 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 1820 1100 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 1u: low VT and matching} -40 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 470 0 0 {name=l41 lab=PREN}
C {devices/lab_pin.sym} -20 500 0 1 {name=l42 lab=INP}
C {devices/lab_pin.sym} 20 530 0 0 {name=l43 lab=TAIL}
C {devices/lab_pin.sym} 20 500 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 500 0 0 {name=M2 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 1u: low VT and matching} 360 545 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 470 0 0 {name=l45 lab=PREP}
C {devices/lab_pin.sym} 380 500 0 1 {name=l46 lab=INN}
C {devices/lab_pin.sym} 420 530 0 0 {name=l47 lab=TAIL}
C {devices/lab_pin.sym} 420 500 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/rppd.sym} 20 300 0 0 {name=R1 w=0.5e-6 l=175e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 90k: gain 5 at ff_hot} -20 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 270 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 20 330 0 0 {name=l50 lab=PREN}
C {sg13g2_pr/rppd.sym} 420 300 0 0 {name=R2 w=0.5e-6 l=175e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
T {about 90k: gain 5 at ff_hot} 380 345 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 270 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 420 330 0 0 {name=l52 lab=PREP}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 800 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {clock tail} 1060 845 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1120 770 0 0 {name=l57 lab=LTAIL}
C {devices/lab_pin.sym} 1080 800 0 1 {name=l58 lab=CLKC}
C {devices/lab_pin.sym} 1120 830 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1120 800 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 600 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um2: offset under preamp gain} 860 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 570 0 0 {name=l61 lab=DN}
C {devices/lab_pin.sym} 880 600 0 1 {name=l62 lab=PREP}
C {devices/lab_pin.sym} 920 630 0 0 {name=l63 lab=LTAIL}
C {devices/lab_pin.sym} 920 600 0 0 {name=l64 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 600 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1 um2: offset under preamp gain} 1260 645 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 570 0 0 {name=l65 lab=DP}
C {devices/lab_pin.sym} 1280 600 0 1 {name=l66 lab=PREN}
C {devices/lab_pin.sym} 1320 630 0 0 {name=l67 lab=LTAIL}
C {devices/lab_pin.sym} 1320 600 0 0 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M5 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.2u: matching} 860 445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 370 0 0 {name=l69 lab=LATN}
C {devices/lab_pin.sym} 880 400 0 1 {name=l70 lab=LATP}
C {devices/lab_pin.sym} 920 430 0 0 {name=l71 lab=DN}
C {devices/lab_pin.sym} 920 400 0 0 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 400 0 0 {name=M6 l=0.2u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L 0.2u: matching} 1260 445 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 370 0 0 {name=l73 lab=LATP}
C {devices/lab_pin.sym} 1280 400 0 1 {name=l74 lab=LATN}
C {devices/lab_pin.sym} 1320 430 0 0 {name=l75 lab=DP}
C {devices/lab_pin.sym} 1320 400 0 0 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 200 0 0 {name=M7 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2u: matching} 860 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 920 230 0 0 {name=l77 lab=LATN}
C {devices/lab_pin.sym} 880 200 0 1 {name=l78 lab=LATP}
C {devices/lab_pin.sym} 920 170 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 920 200 0 0 {name=l80 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 200 0 0 {name=M8 l=0.2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L 0.2u: matching} 1260 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1320 230 0 0 {name=l81 lab=LATP}
C {devices/lab_pin.sym} 1280 200 0 1 {name=l82 lab=LATN}
C {devices/lab_pin.sym} 1320 170 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 1320 200 0 0 {name=l84 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1560 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 230 0 0 {name=l85 lab=LATN}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l86 lab=CLKC}
C {devices/lab_pin.sym} 1620 170 0 0 {name=l87 lab=VDD}
C {devices/lab_pin.sym} 1620 200 0 0 {name=l88 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 200 0 0 {name=M11 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1760 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 230 0 0 {name=l89 lab=LATP}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l90 lab=CLKC}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l92 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 450 0 0 {name=M12 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1560 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l93 lab=DN}
C {devices/lab_pin.sym} 1580 450 0 1 {name=l94 lab=CLKC}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l96 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 450 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {reset} 1760 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l97 lab=DP}
C {devices/lab_pin.sym} 1780 450 0 1 {name=l98 lab=CLKC}
C {devices/lab_pin.sym} 1820 420 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l100 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 200 0 0 {name=M14 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {isolates latch from sr state} 1960 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l101 lab=SET}
C {devices/lab_pin.sym} 1980 200 0 1 {name=l102 lab=LATN}
C {devices/lab_pin.sym} 2020 170 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 2020 200 0 0 {name=l104 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {isolates latch from sr state} 1960 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l105 lab=SET}
C {devices/lab_pin.sym} 1980 450 0 1 {name=l106 lab=LATN}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l108 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 200 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives nand} 2160 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 230 0 0 {name=l109 lab=SETB}
C {devices/lab_pin.sym} 2180 200 0 1 {name=l110 lab=SET}
C {devices/lab_pin.sym} 2220 170 0 0 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 2220 200 0 0 {name=l112 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives nand} 2160 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2220 420 0 0 {name=l113 lab=SETB}
C {devices/lab_pin.sym} 2180 450 0 1 {name=l114 lab=SET}
C {devices/lab_pin.sym} 2220 480 0 0 {name=l115 lab=VSS}
C {devices/lab_pin.sym} 2220 450 0 0 {name=l116 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 200 0 0 {name=M18 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {isolates latch from sr state} 2360 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 230 0 0 {name=l117 lab=CLEAR}
C {devices/lab_pin.sym} 2380 200 0 1 {name=l118 lab=LATP}
C {devices/lab_pin.sym} 2420 170 0 0 {name=l119 lab=VDD}
C {devices/lab_pin.sym} 2420 200 0 0 {name=l120 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 450 0 0 {name=M19 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {isolates latch from sr state} 2360 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2420 420 0 0 {name=l121 lab=CLEAR}
C {devices/lab_pin.sym} 2380 450 0 1 {name=l122 lab=LATP}
C {devices/lab_pin.sym} 2420 480 0 0 {name=l123 lab=VSS}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l124 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 200 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {drives nand} 2560 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 230 0 0 {name=l125 lab=CLEARB}
C {devices/lab_pin.sym} 2580 200 0 1 {name=l126 lab=CLEAR}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 2620 200 0 0 {name=l128 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 450 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {drives nand} 2560 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 420 0 0 {name=l129 lab=CLEARB}
C {devices/lab_pin.sym} 2580 450 0 1 {name=l130 lab=CLEAR}
C {devices/lab_pin.sym} 2620 480 0 0 {name=l131 lab=VSS}
C {devices/lab_pin.sym} 2620 450 0 0 {name=l132 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 200 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sr latch} 2860 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 230 0 0 {name=l133 lab=OUT}
C {devices/lab_pin.sym} 2880 200 0 1 {name=l134 lab=SETB}
C {devices/lab_pin.sym} 2920 170 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2920 200 0 0 {name=l136 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 200 0 0 {name=M23 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sr latch} 3060 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3120 230 0 0 {name=l137 lab=OUT}
C {devices/lab_pin.sym} 3080 200 0 1 {name=l138 lab=OUTB}
C {devices/lab_pin.sym} 3120 170 0 0 {name=l139 lab=VDD}
C {devices/lab_pin.sym} 3120 200 0 0 {name=l140 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 450 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sr latch} 2860 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 420 0 0 {name=l141 lab=OUT}
C {devices/lab_pin.sym} 2880 450 0 1 {name=l142 lab=SETB}
C {devices/lab_pin.sym} 2920 480 0 0 {name=l143 lab=NAND1}
C {devices/lab_pin.sym} 2920 450 0 0 {name=l144 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 650 0 0 {name=M25 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sr latch} 2860 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2920 620 0 0 {name=l145 lab=NAND1}
C {devices/lab_pin.sym} 2880 650 0 1 {name=l146 lab=OUTB}
C {devices/lab_pin.sym} 2920 680 0 0 {name=l147 lab=VSS}
C {devices/lab_pin.sym} 2920 650 0 0 {name=l148 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 200 0 0 {name=M26 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sr latch} 3360 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3420 230 0 0 {name=l149 lab=OUTB}
C {devices/lab_pin.sym} 3380 200 0 1 {name=l150 lab=CLEARB}
C {devices/lab_pin.sym} 3420 170 0 0 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 3420 200 0 0 {name=l152 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 200 0 0 {name=M27 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {sr latch} 3560 245 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3620 230 0 0 {name=l153 lab=OUTB}
C {devices/lab_pin.sym} 3580 200 0 1 {name=l154 lab=OUT}
C {devices/lab_pin.sym} 3620 170 0 0 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 3620 200 0 0 {name=l156 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 450 0 0 {name=M28 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sr latch} 3360 495 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3420 420 0 0 {name=l157 lab=OUTB}
C {devices/lab_pin.sym} 3380 450 0 1 {name=l158 lab=CLEARB}
C {devices/lab_pin.sym} 3420 480 0 0 {name=l159 lab=NAND2}
C {devices/lab_pin.sym} 3420 450 0 0 {name=l160 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 650 0 0 {name=M29 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {sr latch} 3360 695 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 3420 620 0 0 {name=l161 lab=NAND2}
C {devices/lab_pin.sym} 3380 650 0 1 {name=l162 lab=OUT}
C {devices/lab_pin.sym} 3420 680 0 0 {name=l163 lab=VSS}
C {devices/lab_pin.sym} 3420 650 0 0 {name=l164 lab=VSS}
