* huesar10 converter with SAR logic

* The SAR logic runs in d_cosim from build/cosim10, so the deck that includes this file
* must define the model sar_logic10_model with the path of the shared library.
* TRIM4..TRIM0 are static inputs from the chip's fuses and go to the core unbuffered.

.subckt huesar10 VDDA VDDD VSS VIN VREF VCM CLK EN TRIM4 TRIM3 TRIM2 TRIM1 TRIM0
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE

* analog core
XCORE VDDA VSS VIN VREF VCM EN CLK DECA SMPA SMPTA DA9 DA8 DA7 DA6 DA5 DA4 DA3 DA2 DA1 DA0
+ TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 COMP huesar10_core

* comparator output into the logic domain
XCOMPBUF COMPB COMP VDDD VSS sg13g2_buf_2
AIN [CLK EN COMPB] [clk_d en_d comp_d] logic_in

* SAR logic, ten bits
ALOGIC [clk_d en_d comp_d] [smpt_d smp_d dec_d done_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d
+ dac1_d dac0_d dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] sar_logic10_model

* logic outputs, buffered on VDDD into the core
AOUT [smpt_d smp_d dec_d dac9_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d]
+ [SMPTL SMPL DECL DL9 DL8 DL7 DL6 DL5 DL4 DL3 DL2 DL1 DL0] logic_out
XBUFSMPT SMPTA SMPTL VDDD VSS sg13g2_buf_2
XBUFSMP SMPA SMPL VDDD VSS sg13g2_buf_2
XBUFDEC DECA DECL VDDD VSS sg13g2_buf_2
XBUFD9 DA9 DL9 VDDD VSS sg13g2_buf_2
XBUFD8 DA8 DL8 VDDD VSS sg13g2_buf_2
XBUFD7 DA7 DL7 VDDD VSS sg13g2_buf_2
XBUFD6 DA6 DL6 VDDD VSS sg13g2_buf_2
XBUFD5 DA5 DL5 VDDD VSS sg13g2_buf_2
XBUFD4 DA4 DL4 VDDD VSS sg13g2_buf_2
XBUFD3 DA3 DL3 VDDD VSS sg13g2_buf_2
XBUFD2 DA2 DL2 VDDD VSS sg13g2_buf_2
XBUFD1 DA1 DL1 VDDD VSS sg13g2_buf_2
XBUFD0 DA0 DL0 VDDD VSS sg13g2_buf_2

* result pins
ARESULT [dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d done_d]
+ [DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DONE] logic_out

* bridge models; thresholds at half of VDDD, 1 ns edges like a kit gate output
.model logic_in adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=0.1n fall_delay=0.1n)
.model logic_out dac_bridge(out_low=0 out_high={vddd} out_undef={vddd/2} t_rise=1n t_fall=1n)

.ends huesar10
