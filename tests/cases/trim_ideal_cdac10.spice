* Ideal cdac10 of plain capacitors with ideal trim switches, for the weight deck test
.subckt cdac10 TOP TOPL B9 B8 B7 B6 B5 B4 B3 B2 B1 B0 BS TB4 TB3 TB2 TB1 TB0 VSS
C9 TOP B9 2400f
C8 TOP B8 1200f
C7 TOP B7 600f
C6 TOP B6 300f
C5 TOP B5 150f
CS TOP BS 150f
C4 TOPL B4 2400f
C3 TOPL B3 1200f
C2 TOPL B2 600f
C1 TOPL B1 300f
C0 TOPL B0 150f
CT TOPL VSS 150f
CB TOPL TOP 160f
CPM TOP VSS 30f
CPL TOPL VSS 40f
CT0 TOPL TB0 15f
CT1 TOPL TB1 30f
CT2 TOPL TB2 60f
CT3 TOPL TB3 120f
CT4 TOPL TB4 240f
CP0 TB0 VSS 2f
CP1 TB1 VSS 2f
CP2 TB2 VSS 3f
CP3 TB3 VSS 3f
CP4 TB4 VSS 4f
.ends cdac10

.subckt trimswitch TB TRIM VSS
S1 TB VSS TRIM VSS trimclose
.model trimclose sw vt=0.6 vh=0.1 ron=2k roff=1e15
.ends trimswitch
