v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {huesar8 bias reference} 0 -900 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -800 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -760 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 -720 0 0 {name=p3 lab=EN}
C {devices/opin.sym} 0 -680 0 0 {name=p4 lab=VBN}
T {beta multiplier} 200 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -550 0 0 {name=MP1 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -580 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -550 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 220 -520 0 0 {name=l3 lab=VBN}
C {devices/lab_pin.sym} 220 -550 2 0 {name=l4 lab=VDD}
T {L 2u: mirror match, low DIBL} 250 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=MP2 l=2u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -580 0 0 {name=l5 lab=VDD}
C {devices/lab_pin.sym} 580 -550 0 0 {name=l6 lab=VBP}
C {devices/lab_pin.sym} 620 -520 0 0 {name=l7 lab=VBP}
C {devices/lab_pin.sym} 620 -550 2 0 {name=l8 lab=VDD}
T {same as MP1} 650 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -250 0 0 {name=MN1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -280 0 0 {name=l9 lab=VBN}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l10 lab=VBN}
C {devices/lab_pin.sym} 220 -220 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 -250 2 0 {name=l12 lab=VSS}
T {1 uA unit, VBN diode} 250 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -250 0 0 {name=MN2a l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -280 0 0 {name=l13 lab=VBP}
C {devices/lab_pin.sym} 580 -250 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 620 -220 0 0 {name=l15 lab=NR}
C {devices/lab_pin.sym} 620 -250 2 0 {name=l16 lab=VSS}
T {K = 4 unit, same as MN1} 650 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=MN2b l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -280 0 0 {name=l17 lab=VBP}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l18 lab=VBN}
C {devices/lab_pin.sym} 920 -220 0 0 {name=l19 lab=NR}
C {devices/lab_pin.sym} 920 -250 2 0 {name=l20 lab=VSS}
T {K = 4 unit, same as MN1} 950 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -250 0 0 {name=MN2c l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -280 0 0 {name=l21 lab=VBP}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l22 lab=VBN}
C {devices/lab_pin.sym} 1220 -220 0 0 {name=l23 lab=NR}
C {devices/lab_pin.sym} 1220 -250 2 0 {name=l24 lab=VSS}
T {K = 4 unit, same as MN1} 1250 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -250 0 0 {name=MN2d l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -280 0 0 {name=l25 lab=VBP}
C {devices/lab_pin.sym} 1480 -250 0 0 {name=l26 lab=VBN}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l27 lab=NR}
C {devices/lab_pin.sym} 1520 -250 2 0 {name=l28 lab=VSS}
T {K = 4 unit, same as MN1} 1550 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -50 0 0 {name=R1 w=0.5e-6 l=95e-6 model=rppd body=VSS spiceprefix=X b=1 m=1}
C {devices/lab_pin.sym} 600 -80 0 0 {name=l29 lab=NR}
C {devices/lab_pin.sym} 600 -20 0 0 {name=l30 lab=NS}
T {about 100k: 1 uA at tt} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=MNS l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l33 lab=NS}
C {devices/lab_pin.sym} 580 150 0 0 {name=l34 lab=EN}
C {devices/lab_pin.sym} 620 180 0 0 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 620 150 2 0 {name=l36 lab=VSS}
T {W 2u: about 0.2k, small against R1} 650 185 0 0 0.2 0.2 {}
T {start-up} 2000 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -550 0 0 {name=MSE l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -580 0 0 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 1980 -550 0 0 {name=l38 lab=ENB}
C {devices/lab_pin.sym} 2020 -520 0 0 {name=l39 lab=SU}
C {devices/lab_pin.sym} 2020 -550 2 0 {name=l40 lab=VDD}
T {cuts MSU off in power-down} 2050 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -400 0 0 {name=MSU l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l41 lab=SU}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l42 lab=KICK}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l43 lab=VBN}
C {devices/lab_pin.sym} 2020 -400 2 0 {name=l44 lab=VSS}
T {follower: charges VBN fast} 2050 -365 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -250 0 0 {name=MSV l=4u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -280 0 0 {name=l45 lab=VBP}
C {devices/lab_pin.sym} 1980 -250 0 0 {name=l46 lab=KICK}
C {devices/lab_pin.sym} 2020 -220 0 0 {name=l47 lab=NS}
C {devices/lab_pin.sym} 2020 -250 2 0 {name=l48 lab=VSS}
T {L 4u: weak pull on VBP} 2050 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -550 0 0 {name=MKP l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -580 0 0 {name=l49 lab=VDD}
C {devices/lab_pin.sym} 2380 -550 0 0 {name=l50 lab=ENB}
C {devices/lab_pin.sym} 2420 -520 0 0 {name=l51 lab=KICK}
C {devices/lab_pin.sym} 2420 -550 2 0 {name=l52 lab=VDD}
T {L 10u: about 0.6 uA pull-up} 2450 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -250 0 0 {name=MKD1 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -280 0 0 {name=l53 lab=KICK}
C {devices/lab_pin.sym} 2380 -250 0 0 {name=l54 lab=VBN}
C {devices/lab_pin.sym} 2420 -220 0 0 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 2420 -250 2 0 {name=l56 lab=VSS}
T {unit copy senses the loop} 2450 -215 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -250 0 0 {name=MKD2 l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -280 0 0 {name=l57 lab=KICK}
C {devices/lab_pin.sym} 2780 -250 0 0 {name=l58 lab=VBN}
C {devices/lab_pin.sym} 2820 -220 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 2820 -250 2 0 {name=l60 lab=VSS}
T {unit copy senses the loop} 2850 -215 0 0 0.2 0.2 {}
T {enable} 2000 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 150 0 0 {name=MEP l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l61 lab=VDD}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l62 lab=EN}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l63 lab=ENB}
C {devices/lab_pin.sym} 2020 150 2 0 {name=l64 lab=VDD}
T {small gate: low gate leakage} 2050 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=MEN1 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l65 lab=ENB}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l66 lab=EN}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l67 lab=ENS}
C {devices/lab_pin.sym} 2020 300 2 0 {name=l68 lab=VSS}
T {stacked: low off leakage} 2050 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 450 0 0 {name=MEN2 l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l69 lab=ENS}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l70 lab=EN}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 2020 450 2 0 {name=l72 lab=VSS}
T {stacked: low off leakage} 2050 485 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 150 0 0 {name=MPD l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 0 {name=l73 lab=VDD}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l74 lab=EN}
C {devices/lab_pin.sym} 2420 180 0 0 {name=l75 lab=VBP}
C {devices/lab_pin.sym} 2420 150 2 0 {name=l76 lab=VDD}
T {small gate: low gate leakage} 2450 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 300 0 0 {name=MND l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l77 lab=VBN}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l78 lab=ENB}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 2420 300 2 0 {name=l80 lab=VSS}
T {minimum gate: low gate leakage} 2450 335 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 300 0 0 {name=MKN l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l81 lab=KICK}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l82 lab=ENB}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 2820 300 2 0 {name=l84 lab=VSS}
T {minimum gate: low gate leakage} 2850 335 0 0 0.2 0.2 {}
