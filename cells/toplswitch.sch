v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {toplswitch} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=TOPL}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} -400 -240 0 0 {name=p5 lab=SMPT}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TOPL}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SMPT}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {TOPL side, the TOP switch stack unchanged, so both plates take the same pedestal. No PMOS helper: TOPL rises to about 1.25 V in the last decisions, above a 1.08 V VDD, and a PMOS with its gate and n-well at VDD conducts from there toward VCM at 125 C. The NMOS stack alone brings a 50 mV kick from above back to VCM within 100 ns at ss_cold, as fast as with the helper} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=1.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=mid1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=SMPT}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {1.5 times the TOPL side, as on TOP. Its gate is at VSS while holding, so with TOPL above VDD the stack stays off with -0.45 V on this device} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MD1a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l13 lab=TOPL}
C {devices/lab_pin.sym} 980 0 0 0 {name=l14 lab=smptb}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l15 lab=TOPL}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l16 lab=VSS}
T {half size dummy for MN1, split in four minimum units as on TOP. Their gates sit at VDD below TOPL while holding, so they stay off} 1040 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MD1b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l33 lab=TOPL}
C {devices/lab_pin.sym} 980 100 0 0 {name=l34 lab=smptb}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l35 lab=TOPL}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l36 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=MD1c l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l37 lab=TOPL}
C {devices/lab_pin.sym} 980 300 0 0 {name=l38 lab=smptb}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l39 lab=TOPL}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 400 0 0 {name=MD1d l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 370 0 0 {name=l41 lab=TOPL}
C {devices/lab_pin.sym} 980 400 0 0 {name=l42 lab=smptb}
C {devices/lab_pin.sym} 1020 430 0 0 {name=l43 lab=TOPL}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l44 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MD2 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l17 lab=VCM}
C {devices/lab_pin.sym} 980 200 0 0 {name=l18 lab=smptb}
C {devices/lab_pin.sym} 1020 230 0 0 {name=l19 lab=VCM}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l20 lab=VSS}
T {half size dummy, absorbs the channel charge of MN2} 1040 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPI l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l22 lab=SMPT}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l23 lab=smptb}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l24 lab=VDD}
T {opposite phase for the dummies, light load} 1440 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=MNI l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 170 0 0 {name=l25 lab=smptb}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l26 lab=SMPT}
C {devices/lab_pin.sym} 1420 230 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 1420 200 0 0 {name=l28 lab=VSS}
