v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimswitch} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=TB}
C {devices/ipin.sym} -400 -360 0 0 {name=p2 lab=TRIM}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=TB}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=TRIM}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {three in series at minimum length: with TRIM low the off stack leaks 0.35 to 0.42 nA at ff_hot for TB from 0.2 to 0.8 V, against 1.1 to 1.8 nA for one minimum device. A longer channel would leak more, its threshold is lower in this kit} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l5 lab=mid1}
C {devices/lab_pin.sym} -20 100 0 0 {name=l6 lab=TRIM}
C {devices/lab_pin.sym} 20 130 0 0 {name=l7 lab=mid2}
C {devices/lab_pin.sym} 20 100 0 0 {name=l8 lab=VSS}
T {0.5u wide: the stack has about 5.6 kOhm at ss_cold, so 16 Ct settles with a time constant of 1.4 ns. At 0.15u the narrow-width effect leaks more per um} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l9 lab=mid2}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=TRIM}
C {devices/lab_pin.sym} 20 230 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 20 200 0 0 {name=l12 lab=VSS}
T {with TRIM low the trim capacitor floats on the TB junction, which keeps the bank monotonic} 40 190 0 0 0.2 0.2 {}
