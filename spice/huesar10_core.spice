* huesar10 analog core

.subckt huesar10_core VDDA VSS VIN VREF VCM EN CLK DEC SMP SMPT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP

* reference and comparator, the cells of huesar8
XBIAS VDDA VSS EN VBN bias
XCOMP VDDA VSS VCM TOP CLKC VBN COMP comparator

* comparator clock, CLKC = not(CLK) and DEC
XDECINV DECB DEC VDDA VSS sg13g2_inv_1
XCLKGATE CLKC DECB CLK VDDA VSS sg13g2_nor2_1
* CLKC wire estimate, about 60 um of Metal2 to the latch
XCLKCWIRE CLKC VSS cparasitic C=15f

* hold level below VSS for the top-switch gates
XVNEG VDDA VSS CLK EN VNEG vneg

* sampling network, split DAC and top switches
XARRAY VDDA VSS VIN VREF VCM VCM VNEG SMP SMPT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ TOP TOPL huesar10_dac

.ends huesar10_core
