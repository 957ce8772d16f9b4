* huesar8 analog core

.subckt huesar8_core VDDA VSS VIN VREF VCM EN CLK DEC SMP SMPT D7 D6 D5 D4 D3 D2 D1 D0 COMP

* reference and comparator
XBIAS VDDA VSS EN VBN bias
XCOMP VDDA VSS VCM TOP CLKC VBN COMP comparator

* comparator clock, CLKC = not(CLK) and DEC
* DECB drives the outer PMOS so that the toggling CLK sees no VDDA path in power-down
XDECINV DECB DEC VDDA VSS sg13g2_inv_1
XCLKGATE CLKC DECB CLK VDDA VSS sg13g2_nor2_1
* CLKC wire estimate, about 60 um of Metal2 to the latch
XCLKCWIRE CLKC VSS cparasitic C=15f

* bottom-plate switches, MSB side samples VIN
XSW7 VDDA VSS VIN VREF BOT7 SMP D7 bpswitch
XSW6 VDDA VSS VIN VREF BOT6 SMP D6 bpswitch
XSW5 VDDA VSS VIN VREF BOT5 SMP D5 bpswitch
XSW4 VDDA VSS VIN VREF BOT4 SMP D4 bpswitch
XSWS VDDA VSS VIN VREF BOTS SMP VSS bpswitch

* bottom-plate switches, LSB side stays on VSS while sampling
XSW3 VDDA VSS VIN VREF BOT3 VSS D3 bpswitch
XSW2 VDDA VSS VIN VREF BOT2 VSS D2 bpswitch
XSW1 VDDA VSS VIN VREF BOT1 VSS D1 bpswitch
XSW0 VDDA VSS VIN VREF BOT0 VSS D0 bpswitch

* split DAC and top-plate switches
XDAC TOP TOPL BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTS VSS cdac
XTOPM VDDA VSS TOP VCM SMPT topswitch
XTOPL VDDA VSS TOPL VCM SMPT toplswitch

.ends huesar8_core
