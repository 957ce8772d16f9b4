huesar8 input step between F1 and R2

.include $ROOT/spice/huesar8_core.spice
.param vbefore=0.85 vafter=0.85

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 100
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 100

* input steps 10 ns after F1 (1.25 us), while the bottom plates are still on VIN until R2 (1.5 us)
VINSRC vin_src 0 PWL(0 {vbefore} 1.26u {vbefore} 1.261u {vafter})
RIN vin_src vin 1k

* clock and logic lines as in a conversion whose R0 is at 0.5 us
VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)
RCLK clk_src clk 50
VEN en_src 0 {vddd}
REN en_src en 50
VSMPT smpt_l 0 PWL(0 {vddd} 1.25u {vddd} 1.251u 0)
VSMP smp_l 0 PWL(0 {vddd} 1.5u {vddd} 1.501u 0)
VD7 d7_l 0 PWL(0 0 1.5u 0 1.501u {vddd})
XBSMPT smpt smpt_l vddd 0 sg13g2_buf_2
XBSMP smp smp_l vddd 0 sg13g2_buf_2
XBDEC dec 0 vddd 0 sg13g2_buf_2
XBD7 d7 d7_l vddd 0 sg13g2_buf_2
XBD6 d6 0 vddd 0 sg13g2_buf_2
XBD5 d5 0 vddd 0 sg13g2_buf_2
XBD4 d4 0 vddd 0 sg13g2_buf_2
XBD3 d3 0 vddd 0 sg13g2_buf_2
XBD2 d2 0 vddd 0 sg13g2_buf_2
XBD1 d1 0 vddd 0 sg13g2_buf_2
XBD0 d0 0 vddd 0 sg13g2_buf_2

XCORE vdda 0 vin vref vcm en clk dec smp smpt d7 d6 d5 d4 d3 d2 d1 d0 comp huesar8_core
XBCOMP compb comp vddd 0 sg13g2_buf_2

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save xcore.top

* top plate at the MSB trial code for a held input, a lower held input, and two steps after F1
let before = vector(4)
let after = vector(4)
let before[0] = 0.85
let after[0] = 0.85
let before[1] = 0.80
let after[1] = 0.80
let before[2] = 0.85
let after[2] = 0.75
let before[3] = 0.85
let after[3] = 0.05
let top = vector(4)
let case = 0
while case < 4
  let first = before[case]
  let second = after[case]
  alterparam vbefore = $&first
  alterparam vafter = $&second
  reset
  tran 2n 1.75u 0 2n uic
  let level = -10
  meas tran level find v(xcore.top) at=1.74u > /dev/null
  if level < -5
    echo "error: no top-plate level in case $&case"
    quit 1
  end
  let top[case] = level
  echo "case $&case: VIN $&first V then $&second V, TOP $&level V"
  let case = case + 1
end

* refer the change of the held sample to VIN in LSB
let gain = (top[0] - top[1]) / 0.05
let lsb = 0.9 / 256
let hold_err_lsb = (top[2] - top[0]) / gain / lsb
let misuse_lsb = (top[3] - top[0]) / gain / lsb
echo "top-plate gain $&gain"
echo "a step of -0.8 V after F1 moves the sample by $&misuse_lsb LSB"
echo "hold_err_lsb = $&hold_err_lsb"
.endc

.end
