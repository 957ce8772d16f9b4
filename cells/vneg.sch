v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vneg} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=CLK}
C {devices/ipin.sym} -400 -280 0 0 {name=p4 lab=EN}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VNEG}
T {pump} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CF model=cap_cmim w=9.4e-6 l=9.4e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=x}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=r}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CP model=cap_cmim w=18.0e-6 l=18.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l3 lab=x}
C {devices/lab_pin.sym} 200 30 0 0 {name=l4 lab=VSS}
T {Each CLK rising edge pulls x from VSS down by VDD CF/(CF+CP+Cx) and shares it with CO. Unloaded, VNEG settles there, so the level follows VDD and a ratio of MIMs: -0.23 V at ss_cold and -0.25 V at tt and at ff_hot, where both top switches leak about 24 nA into VNEG. At 1.32 V and -40 C it reaches -0.28 V. CF+CP against CO sets the start-up: three strokes fit between EN and the first sampling instant} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 200 0 0 {name=CO model=cap_cmim w=23e-6 l=23e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 170 0 0 {name=l5 lab=VNEG}
C {devices/lab_pin.sym} 0 230 0 0 {name=l6 lab=VSS}
T {output capacitor, about 0.8 pF: an edge of SMPT moves VNEG by about 15 mV with both top switches} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l7 lab=x}
C {devices/lab_pin.sym} 580 0 0 0 {name=l8 lab=yr}
C {devices/lab_pin.sym} 620 30 0 0 {name=l9 lab=VSS}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=VSS}
T {resets x to VSS while CLK is low} 640 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l11 lab=x}
C {devices/lab_pin.sym} 580 200 0 0 {name=l12 lab=yt}
C {devices/lab_pin.sym} 620 230 0 0 {name=l13 lab=VNEG}
C {devices/lab_pin.sym} 620 200 0 0 {name=l14 lab=VSS}
T {joins x to VNEG while CLK is high. Both switches settle x in a few ns, so minimum size} 640 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 0 0 0 {name=CWX model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l15 lab=x}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l16 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=CWO model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l17 lab=VNEG}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l18 lab=VSS}
T {wires of x and of VNEG to both top switches} 1000 60 0 0 0.2 0.2 {}
T {switch gates, shifted down by coupling} 0 400 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 0 500 0 0 {name=CCR model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 470 0 0 {name=l19 lab=yr}
C {devices/lab_pin.sym} 0 530 0 0 {name=l20 lab=r}
C {sg13g2_pr/cap_cmim.sym} 200 500 0 0 {name=CCT model=cap_cmim w=3.6e-6 l=3.6e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 470 0 0 {name=l21 lab=yt}
C {devices/lab_pin.sym} 200 530 0 0 {name=l22 lab=t}
T {A static level shifter on VNEG drew about 30 fC from it at each clock edge, more than the pump delivers. The gates are therefore coupled down from r and t, which leaves no path from VDD into VNEG} 40 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 500 0 0 {name=MCR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 0 {name=l23 lab=yr}
C {devices/lab_pin.sym} 580 500 0 0 {name=l24 lab=yt}
C {devices/lab_pin.sym} 620 530 0 0 {name=l25 lab=VNEG}
C {devices/lab_pin.sym} 620 500 0 0 {name=l26 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 600 0 0 {name=MCT l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l27 lab=yt}
C {devices/lab_pin.sym} 580 600 0 0 {name=l28 lab=yr}
C {devices/lab_pin.sym} 620 630 0 0 {name=l29 lab=VNEG}
C {devices/lab_pin.sym} 620 600 0 0 {name=l30 lab=VSS}
T {clamp the lower of yr and yt to VNEG, so that the off switch has no gate drive} 640 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1000 500 0 0 {name=CWR model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1000 470 0 0 {name=l31 lab=yr}
C {devices/lab_pin.sym} 1000 530 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1100 500 0 0 {name=CWT model=cparasitic C=0.5f spiceprefix=X}
C {devices/lab_pin.sym} 1100 470 0 0 {name=l33 lab=yt}
C {devices/lab_pin.sym} 1100 530 0 0 {name=l34 lab=VSS}
T {clock gate and phases, on VDD and VSS} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} -20 900 0 0 {name=l36 lab=CLK}
C {devices/lab_pin.sym} 20 930 0 0 {name=l37 lab=a}
C {devices/lab_pin.sym} 20 900 0 0 {name=l38 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 900 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 180 900 0 0 {name=l40 lab=EN}
C {devices/lab_pin.sym} 220 930 0 0 {name=l41 lab=a}
C {devices/lab_pin.sym} 220 900 0 0 {name=l42 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l43 lab=a}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l44 lab=CLK}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l45 lab=n1}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l46 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l47 lab=n1}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l48 lab=EN}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l50 lab=VSS}
T {a = not (CLK and EN): with EN low it stays high, nothing toggles, and VNEG drifts to between 0 and +0.1 V} 240 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 900 0 0 {name=MP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 580 900 0 0 {name=l52 lab=a}
C {devices/lab_pin.sym} 620 930 0 0 {name=l53 lab=b}
C {devices/lab_pin.sym} 620 900 0 0 {name=l54 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l55 lab=b}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l56 lab=a}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l57 lab=VSS}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l58 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 900 0 0 {name=MP4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 980 900 0 0 {name=l60 lab=b}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l61 lab=r}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l62 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1000 0 0 {name=MN4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 0 {name=l63 lab=r}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l64 lab=b}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l65 lab=VSS}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l66 lab=VSS}
T {r drives CF and CCR, about 0.15 pF. Its edges take 1 to 3 ns, and x may still be falling when MT closes, which only moves the charge sooner} 1040 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MP6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1270 0 0 {name=l67 lab=VDD}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l68 lab=a}
C {devices/lab_pin.sym} 20 1330 0 0 {name=l69 lab=t1}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l70 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l71 lab=t1}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l72 lab=r}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l73 lab=t}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l74 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1400 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l75 lab=t}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l76 lab=a}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l77 lab=VSS}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l78 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1400 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l79 lab=t}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l80 lab=r}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l81 lab=VSS}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l82 lab=VSS}
T {t = not (a or r): t rises only once r has fallen and falls as soon as a rises, before r rises again, so MR and MT never conduct together} 640 1390 0 0 0.2 0.2 {}
