v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bpphase10} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -320 0 0 {name=p3 lab=SMP}
C {devices/opin.sym} -400 -280 0 0 {name=p4 lab=SN}
C {devices/opin.sym} -400 -240 0 0 {name=p5 lab=SP}
C {devices/opin.sym} -400 -200 0 0 {name=p6 lab=DEN}
C {devices/opin.sym} -400 -160 0 0 {name=p7 lab=DENB}
T {drives the transmission gates of the 32 unit switches of the sampling plates, and enables their plate drivers (DEN) only once SN has fallen, which follows SP. The gates turn on two stages after DEN falls, by which time every plate driver has turned its VREF and VSS switches off. Power-down (SMP low) leaves SN low, SP high and DEN high} 0 330 0 0 0.2 0.2 {}
T {devices that conduct in power-down are kept near minimum area, because their gate current at tt is larger than the subthreshold leakage of an off minimum device} 0 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 500 0 0 {name=MP1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} -20 500 0 0 {name=l2 lab=SMP}
C {devices/lab_pin.sym} 20 530 0 0 {name=l3 lab=smpb}
C {devices/lab_pin.sym} 20 500 0 0 {name=l4 lab=VDD}
T {minimum: light load, and conducts in power-down} 640 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 620 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l5 lab=smpb}
C {devices/lab_pin.sym} -20 620 0 0 {name=l6 lab=SMP}
C {devices/lab_pin.sym} 20 650 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 20 620 0 0 {name=l8 lab=VSS}
T {off in power-down: minimum width and length leak least, a longer NMOS channel leaks more in this kit} 640 610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=MP2a l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l9 lab=VDD}
C {devices/lab_pin.sym} -20 800 0 0 {name=l10 lab=smpb}
C {devices/lab_pin.sym} 20 830 0 0 {name=l11 lab=2_1}
C {devices/lab_pin.sym} 20 800 0 0 {name=l12 lab=VDD}
T {gate enable, NOR of smpb and DEN: both pull-ups are off in power-down, so L 0.3u, and they drive only the SP stage} 640 790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 800 0 0 {name=MP2b l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l13 lab=2_1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l14 lab=DEN}
C {devices/lab_pin.sym} 220 830 0 0 {name=l15 lab=sn0}
C {devices/lab_pin.sym} 220 800 0 0 {name=l16 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 920 0 0 {name=MN2a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 890 0 0 {name=l17 lab=sn0}
C {devices/lab_pin.sym} -20 920 0 0 {name=l18 lab=smpb}
C {devices/lab_pin.sym} 20 950 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 20 920 0 0 {name=l20 lab=VSS}
T {minimum: both conduct in power-down} 640 910 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 920 0 0 {name=MN2b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 890 0 0 {name=l21 lab=sn0}
C {devices/lab_pin.sym} 180 920 0 0 {name=l22 lab=DEN}
C {devices/lab_pin.sym} 220 950 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 220 920 0 0 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=MP3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l25 lab=VDD}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l26 lab=sn0}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l27 lab=SP}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l28 lab=VDD}
T {turns the 32 transmission-gate PMOS (about 0.45 pF with the route) off at R2 within a few ns at ss_cold; on in power-down, so no wider} 640 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1220 0 0 {name=MN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1190 0 0 {name=l29 lab=SP}
C {devices/lab_pin.sym} -20 1220 0 0 {name=l30 lab=sn0}
C {devices/lab_pin.sym} 20 1250 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 20 1220 0 0 {name=l32 lab=VSS}
T {turns the gates on at R0, at the start of a 625 ns window; off in power-down} 640 1210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1400 0 0 {name=MP4 l=0.3u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l33 lab=VDD}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l34 lab=SP}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l35 lab=SN}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l36 lab=VDD}
T {lifts the 32 transmission-gate NMOS (about 0.2 pF) at R0; L 0.3u because it is off in power-down} 640 1390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1520 0 0 {name=MN4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1490 0 0 {name=l37 lab=SN}
C {devices/lab_pin.sym} -20 1520 0 0 {name=l38 lab=SP}
C {devices/lab_pin.sym} 20 1550 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 20 1520 0 0 {name=l40 lab=VSS}
T {drops SN at R2 after SP has risen; conducts in power-down} 640 1510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1700 0 0 {name=MP5a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1670 0 0 {name=l41 lab=VDD}
C {devices/lab_pin.sym} -20 1700 0 0 {name=l42 lab=SMP}
C {devices/lab_pin.sym} 20 1730 0 0 {name=l43 lab=5_1}
C {devices/lab_pin.sym} 20 1700 0 0 {name=l44 lab=VDD}
T {drive enable, NOR of SMP and SN: it rises only once SN is low. Minimum, both pull-ups conduct in power-down} 640 1690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1700 0 0 {name=MP5b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1670 0 0 {name=l45 lab=5_1}
C {devices/lab_pin.sym} 180 1700 0 0 {name=l46 lab=SN}
C {devices/lab_pin.sym} 220 1730 0 0 {name=l47 lab=DEN}
C {devices/lab_pin.sym} 220 1700 0 0 {name=l48 lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MN5a l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1790 0 0 {name=l49 lab=DEN}
C {devices/lab_pin.sym} -20 1820 0 0 {name=l50 lab=SMP}
C {devices/lab_pin.sym} 20 1850 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l52 lab=VSS}
T {off in power-down: minimum} 640 1810 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1820 0 0 {name=MN5b l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1790 0 0 {name=l53 lab=DEN}
C {devices/lab_pin.sym} 180 1820 0 0 {name=l54 lab=SN}
C {devices/lab_pin.sym} 220 1850 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2000 0 0 {name=MP6 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 0 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l58 lab=DEN}
C {devices/lab_pin.sym} 20 2030 0 0 {name=l59 lab=DENB}
C {devices/lab_pin.sym} 20 2000 0 0 {name=l60 lab=VDD}
T {L 0.5u: off in power-down} 640 1990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2120 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2090 0 0 {name=l61 lab=DENB}
C {devices/lab_pin.sym} -20 2120 0 0 {name=l62 lab=DEN}
C {devices/lab_pin.sym} 20 2150 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 20 2120 0 0 {name=l64 lab=VSS}
T {minimum: conducts in power-down} 640 2110 0 0 0.2 0.2 {}
