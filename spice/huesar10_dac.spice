* huesar10 sampling network and split DAC

* VCMT feeds the TOP top switch alone, so that a testbench can measure its charge. The core joins it to VCM.

.subckt huesar10_dac VDDA VSS VIN VREF VCM VCMT VNEG SMP SMPT D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TOP TOPL

* sampling phase of the six sampling plates, with their gate routes (5 fF and 1 fF a unit)
XPHASE VDDA VSS SMP SN SP DEN DENB bpphase10
XSNWIRE SN VSS cparasitic C=37f
XSPWIRE SP VSS cparasitic C=37f

* B9, 16 unit switches
XDRV9 VDDA VSS DEN DENB D9 RP9 GN9 bpdrive10
XRP9WIRE RP9 VSS cparasitic C=21f
XGN9WIRE GN9 VSS cparasitic C=21f
XSW9A VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9B VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9C VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9D VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9E VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9F VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9G VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9H VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9I VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9J VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9K VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9L VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9M VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9N VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9O VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10
XSW9P VDDA VSS VIN VREF BOT9 SN SP RP9 GN9 bpswitch10

* B8, 8 unit switches
XDRV8 VDDA VSS DEN DENB D8 RP8 GN8 bpdrive10
XRP8WIRE RP8 VSS cparasitic C=13f
XGN8WIRE GN8 VSS cparasitic C=13f
XSW8A VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8B VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8C VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8D VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8E VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8F VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8G VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10
XSW8H VDDA VSS VIN VREF BOT8 SN SP RP8 GN8 bpswitch10

* B7, 4 unit switches
XDRV7 VDDA VSS DEN DENB D7 RP7 GN7 bpdrive10
XRP7WIRE RP7 VSS cparasitic C=9f
XGN7WIRE GN7 VSS cparasitic C=9f
XSW7A VDDA VSS VIN VREF BOT7 SN SP RP7 GN7 bpswitch10
XSW7B VDDA VSS VIN VREF BOT7 SN SP RP7 GN7 bpswitch10
XSW7C VDDA VSS VIN VREF BOT7 SN SP RP7 GN7 bpswitch10
XSW7D VDDA VSS VIN VREF BOT7 SN SP RP7 GN7 bpswitch10

* B6, 2 unit switches
XDRV6 VDDA VSS DEN DENB D6 RP6 GN6 bpdrive10
XRP6WIRE RP6 VSS cparasitic C=7f
XGN6WIRE GN6 VSS cparasitic C=7f
XSW6A VDDA VSS VIN VREF BOT6 SN SP RP6 GN6 bpswitch10
XSW6B VDDA VSS VIN VREF BOT6 SN SP RP6 GN6 bpswitch10

* B5 and the sampling unit, one unit switch each; BS never takes VREF
XDRV5 VDDA VSS DEN DENB D5 RP5 GN5 bpdrive10
XRP5WIRE RP5 VSS cparasitic C=6f
XGN5WIRE GN5 VSS cparasitic C=6f
XSW5A VDDA VSS VIN VREF BOT5 SN SP RP5 GN5 bpswitch10
XDRVS VDDA VSS DEN DENB VSS RPS GNS bpdrive10
XRPSWIRE RPS VSS cparasitic C=6f
XGNSWIRE GNS VSS cparasitic C=6f
XSWSA VDDA VSS VIN VREF BOTS SN SP RPS GNS bpswitch10

* LSB array, which stays on VSS while sampling and acts on TOP through the bridge at 1/32
* Its drivers are always enabled, and its transmission gates are held off with VIN on VSS,
* because an off gate on VIN leaks about 40 nA at 125 C, which would drop across the 1 kOhm source.
XDRV4 VDDA VSS VDDA VSS D4 RP4 GN4 bpdrive10
XRP4WIRE RP4 VSS cparasitic C=9f
XGN4WIRE GN4 VSS cparasitic C=9f
XSW4A VDDA VSS VSS VREF BOT4 VSS VDDA RP4 GN4 bpswitch10
XSW4B VDDA VSS VSS VREF BOT4 VSS VDDA RP4 GN4 bpswitch10
XSW4C VDDA VSS VSS VREF BOT4 VSS VDDA RP4 GN4 bpswitch10
XSW4D VDDA VSS VSS VREF BOT4 VSS VDDA RP4 GN4 bpswitch10
XDRV3 VDDA VSS VDDA VSS D3 RP3 GN3 bpdrive10
XRP3WIRE RP3 VSS cparasitic C=7f
XGN3WIRE GN3 VSS cparasitic C=7f
XSW3A VDDA VSS VSS VREF BOT3 VSS VDDA RP3 GN3 bpswitch10
XSW3B VDDA VSS VSS VREF BOT3 VSS VDDA RP3 GN3 bpswitch10
XDRV2 VDDA VSS VDDA VSS D2 RP2 GN2 bpdrive10
XRP2WIRE RP2 VSS cparasitic C=6f
XGN2WIRE GN2 VSS cparasitic C=6f
XSW2A VDDA VSS VSS VREF BOT2 VSS VDDA RP2 GN2 bpswitch10
XDRV1 VDDA VSS VDDA VSS D1 RP1 GN1 bpdrive10
XRP1WIRE RP1 VSS cparasitic C=6f
XGN1WIRE GN1 VSS cparasitic C=6f
XSW1A VDDA VSS VSS VREF BOT1 VSS VDDA RP1 GN1 bpswitch10
XDRV0 VDDA VSS VDDA VSS D0 RP0 GN0 bpdrive10
XRP0WIRE RP0 VSS cparasitic C=6f
XGN0WIRE GN0 VSS cparasitic C=6f
XSW0A VDDA VSS VSS VREF BOT0 VSS VDDA RP0 GN0 bpswitch10

* split DAC, its trim switches and the top-plate switches
XDAC TOP TOPL BOT9 BOT8 BOT7 BOT6 BOT5 BOT4 BOT3 BOT2 BOT1 BOT0 BOTS TB4 TB3 TB2 TB1 TB0 VSS cdac10
XTRIM4 TB4 TRIM4 VSS trimswitch
XTRIM3 TB3 TRIM3 VSS trimswitch
XTRIM2 TB2 TRIM2 VSS trimswitch
XTRIM1 TB1 TRIM1 VSS trimswitch
XTRIM0 TB0 TRIM0 VSS trimswitch
XTOPM VDDA VSS VNEG TOP VCMT SMPT topswitch10
XTOPL VDDA VSS VNEG TOPL VCM SMPT topswitch10

.ends huesar10_dac
