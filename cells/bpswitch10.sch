v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpswitch10} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -400 -320 0 0 {name=p3 lab=VIN}
C {devices/iopin.sym} -400 -280 0 0 {name=p4 lab=VREF}
C {devices/iopin.sym} -400 -240 0 0 {name=p5 lab=BOT}
C {devices/ipin.sym} -400 -200 0 0 {name=p6 lab=SN}
C {devices/ipin.sym} -400 -160 0 0 {name=p7 lab=SP}
C {devices/ipin.sym} -400 -120 0 0 {name=p8 lab=RP}
C {devices/ipin.sym} -400 -80 0 0 {name=p9 lab=GN}
T {one unit switch for each Cu of a sampling plate, so every plate tracks VIN with the same time constant} -400 -600 0 0 0.25 0.25 {}
T {on a plate that never samples, tie VIN to VSS: MNS then leaks from VSS, not from VIN, where about 40 nA a unit at ff_hot would drop across the 1 kOhm source} -400 -560 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNS l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=SN}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=BOT}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {L 0.5u: its threshold is lower than at minimum length, which keeps the pair conducting at mid range on ss_cold, with half the gate of a 1u channel} 40 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MPS l=0.5u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l5 lab=VIN}
C {devices/lab_pin.sym} -20 300 0 0 {name=l6 lab=SP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l7 lab=BOT}
C {devices/lab_pin.sym} 20 300 0 0 {name=l8 lab=VDD}
T {three times the NMOS width: the pair peaks at 13 kOhm near 0.6 V on ss_cold and varies by 11.6 kOhm over 0 to 0.9 V, which spreads the tracking delay by 2.4 ns} 40 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=MPR l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l9 lab=BOT}
C {devices/lab_pin.sym} -20 600 0 0 {name=l10 lab=RP}
C {devices/lab_pin.sym} 20 630 0 0 {name=l11 lab=VREF}
C {devices/lab_pin.sym} 20 600 0 0 {name=l12 lab=VDD}
T {minimum size: about 15 kOhm on ss_cold, so one unit takes a 4 Cu plate to VREF within 1/8 LSB in 75 ns. Off, its gate sits at VDD above VREF, so it leaks almost nothing} 40 590 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 900 0 0 {name=MNG l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l13 lab=BOT}
C {devices/lab_pin.sym} -20 900 0 0 {name=l14 lab=GN}
C {devices/lab_pin.sym} 20 930 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 20 900 0 0 {name=l16 lab=VSS}
T {minimum size: about 3.6 kOhm on ss_cold. It is off while the plate samples and then leaks from VIN (1.8 nA at ff_hot), and a longer NMOS channel leaks more in this kit} 40 890 0 0 0.2 0.2 {}
