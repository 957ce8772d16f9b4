huesar10 sampling network and split DAC

.include $ROOT/spice/huesar10_dac.spice
.include $ROOT/spice/huesar10_trim.spice

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 100
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 100

* clock for the hold-level pump, rising edges at 2 us and every 416.667 ns
VCLK clk_src 0 PULSE(0 {vddd} 333.333n 1n 1n 207.333n 416.667n)
RCLK clk_src clk 50
VEN en_src 0 PWL(0 0 100n 0 101n {vddd})
REN en_src en 50

* trim code held from tt
VTRIM4 trim4 0 {vddd*trim4}
VTRIM3 trim3 0 {vddd*trim3}
VTRIM2 trim2 0 {vddd*trim2}
VTRIM1 trim1 0 {vddd*trim1}
VTRIM0 trim0 0 {vddd*trim0}

* input: wake step to full scale, reverse step, ramp, high level for the R2 dip
* The ramp starts at -0.05 V so that tracking is steady when VIN passes 0 V.
VINSRC vin_src 0 PWL(0 0 2u 0 2.001u 0.9 7u 0.9 7.001u 0.05 11u 0.05 11.001u -0.05 11.25u -0.05 13.75u 0.95
+ 13.751u 0.85)
RIN vin_src vin 1k

* sample phases, as the logic gives them: R0 at 2 us, F1 at 2.625 us, R2 at 2.8333 us;
* R0 again at 7 us; the recovery from 8.25 us; the floating array from 9.625 us; the ramp from 11 us;
* the last sample from 13.75 us with its R2 at 14.5833 us
VSMPT smpt_src 0 PWL(0 {vddd} 2.625u {vddd} 2.626u 0 7u 0 7.001u {vddd} 7.625u {vddd} 7.626u 0
+ 8.25u 0 8.251u {vddd} 9.625u {vddd} 9.626u 0 11u 0 11.001u {vddd} 14.375u {vddd} 14.376u 0)
VSMP smp_src 0 PWL(0 0 2u 0 2.001u {vddd} 2.8333u {vddd} 2.8343u 0 7u 0 7.001u {vddd} 7.8333u {vddd}
+ 7.8343u 0 11u 0 11.001u {vddd} 14.5833u {vddd} 14.5843u 0)

* trial codes: 10_0000_0000 held for the droop, 11_1110_0000 before the second sample,
* 10_1000_0000 for the recovery, then the LSB array and B5 stepped on the floating array,
* and 10_0000_0000 after the last sample
VD9 d9_src 0 PWL(0 0 2.8333u 0 2.8343u {vddd} 7u {vddd} 7.001u 0 7.8333u 0 7.8343u {vddd} 11u {vddd} 11.001u 0
+ 14.5833u 0 14.5843u {vddd})
VD8 d8_src 0 PWL(0 0 6.5833u 0 6.5843u {vddd} 7u {vddd} 7.001u 0)
VD7 d7_src 0 PWL(0 0 6.5833u 0 6.5843u {vddd} 7u {vddd} 7.001u 0 7.8333u 0 7.8343u {vddd} 11u {vddd} 11.001u 0)
VD6 d6_src 0 PWL(0 0 6.5833u 0 6.5843u {vddd} 7u {vddd} 7.001u 0)
VD5 d5_src 0 PWL(0 0 6.5833u 0 6.5843u {vddd} 7u {vddd} 7.001u 0 10.5u 0 10.501u {vddd} 11u {vddd} 11.001u 0)
VD4 d4_src 0 PWL(0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0)
VD3 d3_src 0 PWL(0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0)
VD2 d2_src 0 PWL(0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0)
VD1 d1_src 0 PWL(0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0)
VD0 d0_src 0 PWL(0 0 10u 0 10.001u {vddd} 11u {vddd} 11.001u 0)

* kit buffers on the digital supply, as in the converter
XBSMPT smpt smpt_src vddd 0 sg13g2_buf_2
XBSMP smp smp_src vddd 0 sg13g2_buf_2
XBD9 d9 d9_src vddd 0 sg13g2_buf_2
XBD8 d8 d8_src vddd 0 sg13g2_buf_2
XBD7 d7 d7_src vddd 0 sg13g2_buf_2
XBD6 d6 d6_src vddd 0 sg13g2_buf_2
XBD5 d5 d5_src vddd 0 sg13g2_buf_2
XBD4 d4 d4_src vddd 0 sg13g2_buf_2
XBD3 d3 d3_src vddd 0 sg13g2_buf_2
XBD2 d2 d2_src vddd 0 sg13g2_buf_2
XBD1 d1 d1_src vddd 0 sg13g2_buf_2
XBD0 d0 d0_src vddd 0 sg13g2_buf_2

* sampling network and split DAC of the core, with the hold-level pump; VCM reaches the TOP top switch
* through an ammeter
XVNEG vdda 0 clk en vneg vneg
VCMTOP vcm vcmtop 0
XARRAY vdda 0 vin vref vcm vcmtop vneg smp smpt d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 trim4 trim3 trim2 trim1 trim0
+ top topl huesar10_dac

.control
set num_threads=1
save v(top) v(vin_src) v(xarray.bot9) v(xarray.bot8) v(xarray.bot7) v(xarray.bot6) v(xarray.bot5) v(xarray.bots)
+ v(vneg) i(vcmtop)
echo "running the sampling sequence"
tran 0.5n 14.8u 0 4n uic

* unit capacitor from the charge that VCM delivers during the wake sample, while TOP sits at VCM
meas tran charge_sample integ i(vcmtop) from=2u to=2.625u > /dev/null
let swing = 0
let units = vector(6)
compose units values 16 8 4 2 1 1
let k = 0
foreach plate xarray.bot9 xarray.bot8 xarray.bot7 xarray.bot6 xarray.bot5 xarray.bots
  let level_start = -1
  let level_end = -1
  meas tran level_start find v($plate) at=2u > /dev/null
  meas tran level_end find v($plate) at=2.625u > /dev/null
  let swing = swing + units[k]*(level_end - level_start)
  let k = k + 1
end
let unit = -charge_sample/swing
echo "unit capacitor $&unit F from the wake sample"

* charge that VCM delivers into TOP across the last R2, less the same length of steady leakage
meas tran charge_edge integ i(vcmtop) from=14.5833u to=14.6333u > /dev/null
meas tran charge_quiet integ i(vcmtop) from=14.6833u to=14.7333u > /dev/null
meas tran dip_low min v(top) from=14.5833u to=14.6333u > /dev/null
let dip = -(charge_edge - charge_quiet)/(32*unit)/(0.9/1024)
set dip_value = "$&dip"
echo "TOP at the last R2 down to $&dip_low V"

* resample on a 0.5 ns grid so times map to indices
linearize v(top) v(vin_src) v(xarray.bot9) v(xarray.bot8) v(xarray.bot7) v(xarray.bot6) v(xarray.bot5)
+ v(xarray.bots) v(vneg)
let step = 0.5e-9
let lsb = 0.9/1024
let vcm_ideal = 0.45
let top = v(top)
let held = (16*v(xarray.bot9) + 8*v(xarray.bot8) + 4*v(xarray.bot7) + 2*v(xarray.bot6) + v(xarray.bot5)
+ + v(xarray.bots))/32 - top

* sampling error at each F1
let f1_wake = 5249
let f1_reverse = 15249
let error_wake = (held[f1_wake] - (v(vin_src)[f1_wake] - vcm_ideal))/lsb
let error_reverse = (held[f1_reverse] - (v(vin_src)[f1_reverse] - vcm_ideal))/lsb
let settle = error_wake
if abs(error_reverse) > abs(error_wake)
  let settle = error_reverse
end
echo "wake step error $&error_wake LSB, reverse step error $&error_reverse LSB"

* LSB-array and B5 steps on the floating array, with the drift of a quiet window removed
let drift = (top[19998] - top[19498])/500
let w_lsb = top[20480] - top[19998] - 482*drift
let w5 = top[21480] - top[20998] - 482*drift
let a = w_lsb/(31*w5)
let dnl = 31*(1 - 32*a)
let to_input = 32/w5
echo "B5 step $&w5 V, LSB-array weight $&a of B5, 1/32 ideal"

* B9 settling at the MSB trial, 208 ns after R2 against the level just before R3
let b9_error = (top[6083] - top[6496])*to_input
echo "B9 step settled to $&b9_error LSB at F2"

* droop over eight decisions with TOP at its lowest, scaled to ten
let top_low = top[6496]
let droop = (top[13164] - top[6496])*to_input*10/8
echo "TOP during the droop window $&top_low V"
let vneg_hold = v(vneg)[6496]
echo "hold level during the droop window $&vneg_hold V"

* recovery of TOP from about VCM + 0.5 V when the top switch closes at 8.25 us
let start = top[16499]
let final = top[19248]
let threshold = final + (start - final)/exp(1)
let window = top[16502,19248]
let above = window gt threshold
let recovery = (mean(above)*length(above) + 3)*step*1e9
let residue = (top[17750] - final)*to_input
echo "TOP before the top switch closes $&start V, residue 625 ns after it $&residue LSB"

* tracking delay on the 0.4 V/us ramp
let slope = 0.4e6
let lag = (v(vin_src) - held - vcm_ideal)/slope*1e9
let delays = vector(9)
let k = 0
while k < 9
  let level = 0.1125*k
  let index = floor((11.25e-6 + (level + 0.05)/slope)/step + 0.5)
  let delays[k] = lag[index]
  let k = k + 1
end
let spread = vecmax(delays) - vecmin(delays)
echo "tracking delays in ns from 0 to 0.9 V"
print delays

echo "settle_lsb = $&settle"
echo "b9_settle_lsb = $&b9_error"
echo "recovery_ns = $&recovery"
echo "recovery_residue_lsb = $&residue"
echo "droop_lsb = $&droop"
echo "track_spread_ns = $&spread"
echo "boundary_dnl_lsb = $&dnl"
echo "dip_lsb = $dip_value"
.endc

.end
