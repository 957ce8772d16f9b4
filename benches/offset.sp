huesar8 input offset on the MSB decision

.include $ROOT/spice/huesar8_core.spice
.param vinlevel=0.45

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 100
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 100
VINSRC vin_src 0 {vinlevel}
RIN vin_src vin 1k

* clock as in a conversion whose R0 is at 0.5 us; the MSB is decided while CLK is low, 1.75 to 2 us
VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)
RCLK clk_src clk 50
VEN en_src 0 {vddd}
REN en_src en 50

* logic lines through kit buffers: SMPT falls at F1, SMP falls and D7 and DEC rise at R2
VSMPT smpt_l 0 PWL(0 {vddd} 1.25u {vddd} 1.251u 0)
VSMP smp_l 0 PWL(0 {vddd} 1.5u {vddd} 1.501u 0)
VDEC dec_l 0 PWL(0 0 1.5u 0 1.501u {vddd})
VD7 d7_l 0 PWL(0 0 1.5u 0 1.501u {vddd})
XBSMPT smpt smpt_l vddd 0 sg13g2_buf_2
XBSMP smp smp_l vddd 0 sg13g2_buf_2
XBDEC dec dec_l vddd 0 sg13g2_buf_2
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

* A 1 TOhm shunt on every node gets every mismatch sample through the R2 edge, where one
* draw stopped with the time step too small on VREF. It leaks 0.45 pA from a node at VCM.
.option rshunt=1e12

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save comp vddd

* bisect VIN on the MSB decision, eight steps from +-25 mV to a resolution of 0.2 mV
let low = 0.425
let high = 0.475
let step = 0
while step < 8
  let middle = (low + high) / 2
  alterparam vinlevel = $&middle
  reset
  tran 2n 2u 0 2n uic
  let decision = -1
  meas tran decision find v(comp) at=1.99u > /dev/null
  if decision < 0
    echo "error: no decision at step $&step"
    quit 1
  end
  if decision > v(vddd)[0] / 2
    let high = middle
  else
    let low = middle
  end
  echo "step $&step: VIN $&middle V, decision $&decision V"
  let step = step + 1
end

let offset_mv = 1000 * ((low + high) / 2 - 0.45)
echo "offset_mv = $&offset_mv"
.endc

.end
