v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {topswitch10} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VNEG}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=TOP}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=VCM}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=SMPT}
T {switch} 0 -100 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TOP}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=gn}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=VCM}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {Gate at VDD while sampling and at VNEG while holding, about 0.25 V below TOP's lowest level, which cuts its leakage into TOP at ff_hot from 10 nA to 47 pA. L 0.2u gives the most ss_cold conductance for its ff_hot leakage (117 uS and 30 pA per um of width, against 49 uS and 16 pA at 0.13u). A 0.8 V kick from above settles to 0.1 mV in 350 ns at ss_cold} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l5 lab=TOP}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=gp}
C {devices/lab_pin.sym} 20 230 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=VDD}
T {helper for TOP above VCM, its gate at VNEG while sampling: without it a 0.8 V kick from above takes 490 ns instead of 325 ns to settle at ss_cold. Minimum width, because its drain junction leaks about 0.15 nA per um into TOP at ff_hot. On TOPL at 1.3 V its gate at VDD leaves it barely off, 1.25 nA at ff_hot, which is about 0.04 LSB at TOP through the bridge} 40 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=MD l=3u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l9 lab=TOP}
C {devices/lab_pin.sym} -20 400 0 0 {name=l10 lab=gp}
C {devices/lab_pin.sym} 20 430 0 0 {name=l11 lab=TOP}
C {devices/lab_pin.sym} 20 400 0 0 {name=l12 lab=VDD}
T {dummy on the opposite phase: it releases holes into TOP as MN1 releases electrons, which leaves a pedestal of -0.05 to -0.11 LSB. An NMOS dummy of half MN1 held on at VDD tunnels into TOP and gave 0.75 LSB of droop at ff_hot. This one is off while holding, with its gate at its n-well. Narrow and long: its charge goes with the gate area, its junction leakage with the width} 40 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CWN model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l13 lab=gn}
C {devices/lab_pin.sym} 600 30 0 0 {name=l14 lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 0 0 0 {name=CWP model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l15 lab=gp}
C {devices/lab_pin.sym} 700 30 0 0 {name=l16 lab=VSS}
T {gate wires} 600 60 0 0 0.2 0.2 {}
T {gate driver, shifted into the VDD to VNEG domain} 0 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 700 0 0 {name=MPI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} -20 700 0 0 {name=l18 lab=SMPT}
C {devices/lab_pin.sym} 20 730 0 0 {name=l19 lab=smptb}
C {devices/lab_pin.sym} 20 700 0 0 {name=l20 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 800 0 0 {name=MNI l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l21 lab=smptb}
C {devices/lab_pin.sym} -20 800 0 0 {name=l22 lab=SMPT}
C {devices/lab_pin.sym} 20 830 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 20 800 0 0 {name=l24 lab=VSS}
T {SMPT inverted on VDD and VSS, light load} 40 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 700 0 0 {name=MPA l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} 380 700 0 0 {name=l26 lab=smptb}
C {devices/lab_pin.sym} 420 730 0 0 {name=l27 lab=gn}
C {devices/lab_pin.sym} 420 700 0 0 {name=l28 lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 700 0 0 {name=MPB l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 670 0 0 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 780 700 0 0 {name=l30 lab=SMPT}
C {devices/lab_pin.sym} 820 730 0 0 {name=l31 lab=gp}
C {devices/lab_pin.sym} 820 700 0 0 {name=l32 lab=VDD}
T {L 0.3u: one of the two is off with VDD to VNEG across it and leaks into VNEG, 1.1 nA at ff_hot against 6.3 nA at 0.13u} 840 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 900 0 0 {name=MNA l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l33 lab=gn}
C {devices/lab_pin.sym} 380 900 0 0 {name=l34 lab=gp}
C {devices/lab_pin.sym} 420 930 0 0 {name=l35 lab=na}
C {devices/lab_pin.sym} 420 900 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1000 0 0 {name=MNA2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l37 lab=na}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l38 lab=smptb}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l39 lab=VNEG}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=MNB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l41 lab=gp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l42 lab=gn}
C {devices/lab_pin.sym} 820 930 0 0 {name=l43 lab=nb}
C {devices/lab_pin.sym} 820 900 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNB2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 0 {name=l45 lab=nb}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l46 lab=SMPT}
C {devices/lab_pin.sym} 820 1030 0 0 {name=l47 lab=VNEG}
C {devices/lab_pin.sym} 820 1000 0 0 {name=l48 lab=VSS}
T {Cross-coupled pull-downs to VNEG at minimum size, because a longer channel leaks more here (52 nA at 0.5u against 11 nA at 0.13u at ff_hot with VDD to VNEG across). The series device of each side is driven from the VDD domain and goes weak (0.25 V of gate drive) as soon as its side is to rise, so the pull-up hardly fights the pair. Each edge then draws 5 to 8 fC from VNEG, against 12 to 37 fC without them} 840 890 0 0 0.2 0.2 {}
