huesar8 width of codes 15 and 127 from the residue of each trial

.include $ROOT/spice/huesar8_core.spice

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 100
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 100

* clock and enable through 50 Ohm, rising clock edges every 0.5 us from 0.5 us
VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)
RCLK clk_src clk 50
VEN en_src 0 PWL(0 0 0.1u 0 0.101u {vddd})
REN en_src en 50

* input through 1 kOhm: the middle of code 15, then of code 127 once the first sample is held
VINSRC vin_src 0 PWL(0 {15.5*vref/256} 4u {15.5*vref/256} 4.001u {127.5*vref/256})
RIN vin_src vin 1k

* The logic lines follow the converter's own sequence for those two codes, with R0 at 1 us and
* at 6 us. SMPT falls at F1, SMP falls and DEC rises at R2, and each trial code is set at a
* rising edge. Code 15 is 0000_1111 and code 127 is 0111_1111.
VSMPT smpt_l 0 PWL(0 {vddd} 1.751u {vddd} 1.752u 0 6.001u 0 6.002u {vddd} 6.751u {vddd} 6.752u 0)
VSMP smp_l 0 PWL(0 0 1.001u 0 1.002u {vddd} 2.001u {vddd} 2.002u 0 6.001u 0 6.002u {vddd}
+ 7.001u {vddd} 7.002u 0)
VDEC dec_l 0 PWL(0 0 2.001u 0 2.002u {vddd} 6.001u {vddd} 6.002u 0 7.001u 0 7.002u {vddd})
VD7 d7_l 0 PWL(0 0 2.001u 0 2.002u {vddd} 2.501u {vddd} 2.502u 0 7.001u 0 7.002u {vddd}
+ 7.501u {vddd} 7.502u 0)
VD6 d6_l 0 PWL(0 0 2.501u 0 2.502u {vddd} 3.001u {vddd} 3.002u 0 7.501u 0 7.502u {vddd})
VD5 d5_l 0 PWL(0 0 3.001u 0 3.002u {vddd} 3.501u {vddd} 3.502u 0 8.001u 0 8.002u {vddd})
VD4 d4_l 0 PWL(0 0 3.501u 0 3.502u {vddd} 4.001u {vddd} 4.002u 0 8.501u 0 8.502u {vddd})
VD3 d3_l 0 PWL(0 0 4.001u 0 4.002u {vddd} 6.001u {vddd} 6.002u 0 9.001u 0 9.002u {vddd})
VD2 d2_l 0 PWL(0 0 4.501u 0 4.502u {vddd} 6.001u {vddd} 6.002u 0 9.501u 0 9.502u {vddd})
VD1 d1_l 0 PWL(0 0 5.001u 0 5.002u {vddd} 6.001u {vddd} 6.002u 0 10.001u 0 10.002u {vddd})
VD0 d0_l 0 PWL(0 0 5.501u 0 5.502u {vddd} 6.001u {vddd} 6.002u 0 10.501u 0 10.502u {vddd})

* kit buffers on the digital supply
XBSMPT smpt smpt_l vddd 0 sg13g2_buf_2
XBSMP smp smp_l vddd 0 sg13g2_buf_2
XBDEC dec dec_l vddd 0 sg13g2_buf_2
XBD7 d7 d7_l vddd 0 sg13g2_buf_2
XBD6 d6 d6_l vddd 0 sg13g2_buf_2
XBD5 d5 d5_l vddd 0 sg13g2_buf_2
XBD4 d4 d4_l vddd 0 sg13g2_buf_2
XBD3 d3 d3_l vddd 0 sg13g2_buf_2
XBD2 d2 d2_l vddd 0 sg13g2_buf_2
XBD1 d1 d1_l vddd 0 sg13g2_buf_2
XBD0 d0 d0_l vddd 0 sg13g2_buf_2

XCORE vdda 0 vin vref vcm en clk dec smp smpt d7 d6 d5 d4 d3 d2 d1 d0 comp huesar8_core
XBCOMP compb comp vddd 0 sg13g2_buf_2

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save xcore.top xcore.topl vcm
tran 2n 10.8u 0 2n uic

* read TOP against VCM 1 ns before each deciding falling edge, Fk = Rk + 250 ns
let residue = vector(16)
let index = 0
while index < 16
  let conversion = floor(index / 8)
  let tread = 1e-6 + 5e-6 * conversion + 0.5e-6 * (index - 8 * conversion + 2) + 249e-9
  let top_level = -1
  let vcm_level = -1
  meas tran top_level find v(xcore.top) at=$&tread > /dev/null
  meas tran vcm_level find v(vcm) at=$&tread > /dev/null
  if top_level < -0.5
    echo "error: no TOP level at $&tread s"
    quit 1
  end
  if vcm_level < 0
    echo "error: no VCM level at $&tread s"
    quit 1
  end
  let residue[index] = top_level - vcm_level
  let residue_mv = 1000 * residue[index]
  echo "decision $&index: TOP $&residue_mv mV from VCM"
  let index = index + 1
end

* Trials 32 and 16 of the first conversion, and 128 and 112 of the second, differ by one MSB
* unit (16 LSB) and leave TOP within 40 mV of VCM, so they give TOP's volts per LSB where the
* widths are read. The width of code 15 is the residue difference of trials 16 (fourth
* decision) and 15 (eighth), and that of code 127 the difference of trials 128 (first) and 127
* (eighth).
let gain15 = (residue[2] - residue[3]) / 16
let gain127 = (residue[8] - residue[11]) / 16
if gain15 <= 0
  echo "error: TOP does not follow the trial code in the first conversion"
  quit 1
end
if gain127 <= 0
  echo "error: TOP does not follow the trial code in the second conversion"
  quit 1
end
let width15 = (residue[3] - residue[7]) / gain15
let width127 = (residue[8] - residue[15]) / gain127
let dnl15 = width15 - 1
let dnl127 = width127 - 1
let gain15_mv = 1000 * gain15
let gain127_mv = 1000 * gain127
echo "TOP moves $&gain15_mv and $&gain127_mv mV per LSB"
echo "code 15 is $&width15 LSB wide, code 127 $&width127 LSB"
meas tran topl_high max v(xcore.topl) from=1u to=10.8u > /dev/null
echo "highest TOPL $&topl_high V"
echo "dnl_lsb = $&dnl15"
echo "dnl_lsb = $&dnl127"
.endc

.end
