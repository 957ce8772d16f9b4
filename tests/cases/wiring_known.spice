* Hand-written extracted netlists with known wiring loads
.subckt comparator VDD VSS INP INN CLKC VBN OUT
X0 PREN INP TAIL VSS sg13_lv_nmos w=5u l=1u
X1 PREP INN TAIL VSS sg13_lv_nmos w=5u l=1u
C0 PREN VSS 2.0f
C1 PREN PREP 0.5f
C2 VDD PREN 1.5f
C3 PREP VSS 3.0f
C4 INN VSS 1.25f
C5 INN PREP 0.25f
.ends
.subckt bias VDD VSS EN VBN
X0 VBN VBN VSS VSS sg13_lv_nmos w=2u l=2u
C0 VBN VSS 0.02p
C1 VSS VBN 5f
.ends
.subckt topswitch VDD VSS TOP VCM SMPT
X0 TOP SMPT mid1 VSS sg13_lv_nmos w=1.2u l=0.13u
C0 TOP VSS 0.75f
.ends
