huesar8 conversion of five DC levels

.include $ROOT/spice/huesar8_core.spice
.include $ROOT/spice/huesar8.spice
.model sar_logic_model d_cosim(simulation="$ROOT/build/cosim/sar_logic_cosim.so" delay=1n)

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
VEN en_src 0 PWL(0 0 1.002u 0 1.003u {vddd})
REN en_src en 50

* input levels through 1 kOhm
* The first conversion starts at 2 us, 1 us after EN. Each later level is applied 3 us into the
* conversion before it, well after that conversion's bottom plates have left VIN.
VINSRC vin_src 0 PWL(0 0.25 5u 0.25 5.001u 0.45 10u 0.45 10.001u 0.05 15u 0.05 15.001u 0.85
+ 20u 0.85 20.001u 0.25 25u 0.25 25.001u 0.65)
RIN vin_src vin 1k

XDUT vdda vddd 0 vin vref vcm clk en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar8

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save vdda vddd vref vcm vin done dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vref_src vcm_src xdut.xcore.top xdut.xcore.topl vdda#branch vrefsrc#branch vcmsrc#branch
tran 2n 32.5u 0 2n uic

* decode the output word
let half = v(vddd)[0] / 2
let code = (v(dout7) gt half) * 128 + (v(dout6) gt half) * 64 + (v(dout5) gt half) * 32
+ + (v(dout4) gt half) * 16 + (v(dout3) gt half) * 8 + (v(dout2) gt half) * 4
+ + (v(dout1) gt half) * 2 + (v(dout0) gt half)

* read each result 0.3 us after DONE, compare with floor(256 VIN / VREF) at VREF = 0.9 V
let ideal = vector(6)
let ideal[0] = 71
let ideal[1] = 128
let ideal[2] = 14
let ideal[3] = 241
let ideal[4] = 71
let ideal[5] = 184
let levels = vector(6)
let levels[0] = 0.25
let levels[1] = 0.45
let levels[2] = 0.05
let levels[3] = 0.85
let levels[4] = 0.25
let levels[5] = 0.65
let codes = vector(6)
let index = 0
while index < 6
  let tread = 7.3e-6 + 5e-6 * index
  let result = -1
  meas tran result find code at=$&tread > /dev/null
  if result < 0
    echo "error: no output word at $&tread s"
    quit 1
  end
  let codes[index] = result
  let index = index + 1
end

* report codes and errors
let index = 0
while index < 6
  let level = levels[index]
  let word = codes[index]
  let target = ideal[index]
  let error = word - target
  echo "conversion $&index: VIN $&level V, code $&word, ideal $&target"
  if index eq 0
    echo "first_err_lsb = $&error"
  else
    echo "err_lsb = $&error"
  end
  let index = index + 1
end

* average analog power over the five levels; the sources are constant, so P = -V avg(I)
meas tran ivdda avg i(vdda) from=7u to=32u > /dev/null
meas tran ivref avg i(vrefsrc) from=7u to=32u > /dev/null
meas tran ivcm avg i(vcmsrc) from=7u to=32u > /dev/null
let vdda_uw = -1e6 * v(vdda)[0] * ivdda
let vref_uw = -1e6 * v(vref_src)[0] * ivref
let vcm_uw = -1e6 * v(vcm_src)[0] * ivcm
let power_uw = vdda_uw + vref_uw + vcm_uw
echo "vdda_uw = $&vdda_uw"
echo "vref_uw = $&vref_uw"
echo "vcm_uw = $&vcm_uw"
echo "power_uw = $&power_uw"

* lowest plate voltages during conversions
meas tran top_low min v(xdut.xcore.top) from=2u to=32u > /dev/null
meas tran topl_low min v(xdut.xcore.topl) from=2u to=32u > /dev/null
echo "top_min_v = $&top_low"
echo "topl_min_v = $&topl_low"
.endc

.end
