v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpdrive10} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=DEN}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=DENB}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=D}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=RP}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=GN}
T {drives the VREF and VSS switches of the unit switches of one plate, up to 16. DEN comes from bpphase10 once the transmission gates are off, and each path waits for the other to be off. Power-down (DEN high, D low) leaves GN high and RP high} 0 330 0 0 0.2 0.2 {}
T {devices that conduct in power-down are kept near minimum area: at tt the gate current of an on 1u/0.13u NMOS (30 pA) is larger than the subthreshold leakage of an off minimum NMOS (3.5 pA)} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l2 lab=DEN}
C {devices/lab_pin.sym} 20 530 0 0 {name=l3 lab=RP}
C {devices/lab_pin.sym} 20 500 0 0 {name=l4 lab=VDD}
T {RP pull-ups, NAND of DEN, D and gnb: RP and GN each drive 16 minimum gates, about 30 fF with the route} 640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 500 0 0 {name=MP1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 470 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 180 500 0 0 {name=l6 lab=D}
C {devices/lab_pin.sym} 220 530 0 0 {name=l7 lab=RP}
C {devices/lab_pin.sym} 220 500 0 0 {name=l8 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 500 0 0 {name=MP1c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 470 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} 380 500 0 0 {name=l10 lab=gnb}
C {devices/lab_pin.sym} 420 530 0 0 {name=l11 lab=RP}
C {devices/lab_pin.sym} 420 500 0 0 {name=l12 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MN1a l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l13 lab=RP}
C {devices/lab_pin.sym} -20 620 0 0 {name=l14 lab=DEN}
C {devices/lab_pin.sym} 20 650 0 0 {name=l15 lab=1_1}
C {devices/lab_pin.sym} 20 620 0 0 {name=l16 lab=VSS}
T {0.3u for the series stack: RP falls within a few ns of D at ss_cold} 640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 620 0 0 {name=MN1b l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 590 0 0 {name=l17 lab=1_1}
C {devices/lab_pin.sym} 180 620 0 0 {name=l18 lab=D}
C {devices/lab_pin.sym} 220 650 0 0 {name=l19 lab=1_2}
C {devices/lab_pin.sym} 220 620 0 0 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 620 0 0 {name=MN1c l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 590 0 0 {name=l21 lab=1_2}
C {devices/lab_pin.sym} 380 620 0 0 {name=l22 lab=gnb}
C {devices/lab_pin.sym} 420 650 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 620 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l26 lab=DENB}
C {devices/lab_pin.sym} 20 830 0 0 {name=l27 lab=2_1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l28 lab=VDD}
T {GN pull-ups, NOR of DENB, D and rpb: minimum, all three conduct in power-down} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l29 lab=2_1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 220 830 0 0 {name=l31 lab=2_2}
C {devices/lab_pin.sym} 220 800 0 0 {name=l32 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=MP2c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l33 lab=2_2}
C {devices/lab_pin.sym} 380 800 0 0 {name=l34 lab=rpb}
C {devices/lab_pin.sym} 420 830 0 0 {name=l35 lab=GN}
C {devices/lab_pin.sym} 420 800 0 0 {name=l36 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MN2a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l37 lab=GN}
C {devices/lab_pin.sym} -20 920 0 0 {name=l38 lab=DENB}
C {devices/lab_pin.sym} 20 950 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 920 0 0 {name=l40 lab=VSS}
T {all three off in power-down: minimum size} 640 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MN2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l41 lab=GN}
C {devices/lab_pin.sym} 180 920 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 220 950 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 220 920 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 920 0 0 {name=MN2c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 890 0 0 {name=l45 lab=GN}
C {devices/lab_pin.sym} 380 920 0 0 {name=l46 lab=rpb}
C {devices/lab_pin.sym} 420 950 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 920 0 0 {name=l48 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l50 lab=RP}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l51 lab=rpb}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l52 lab=VDD}
T {L 0.5u: off in power-down, where a 0.13u channel leaks several times more} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l53 lab=rpb}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l54 lab=RP}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l56 lab=VSS}
T {minimum: conducts in power-down} 640 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP4 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l58 lab=GN}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l59 lab=gnb}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l60 lab=VDD}
T {L 0.5u: off in power-down} 640 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l61 lab=gnb}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l62 lab=GN}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l64 lab=VSS}
T {minimum: conducts in power-down} 640 1510 0 0 0.2 0.2 {}
