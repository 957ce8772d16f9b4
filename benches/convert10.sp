huesar10 conversion of five DC levels

.include $ROOT/spice/huesar10_dac.spice
.include $ROOT/spice/huesar10_core.spice
.include $ROOT/spice/huesar10.spice
.include $ROOT/spice/huesar10_trim.spice
.model sar_logic10_model d_cosim(simulation="$ROOT/build/cosim10/sar_logic10_cosim.so" delay=1n)

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VREFSRC vref_src 0 {vref}
RREF vref_src vref 100
VCMSRC vcm_src 0 {vcm}
RCM vcm_src vcm 100

* clock of 2.4 MHz through 50 Ohm, rising edges at 2 us and every 416.667 ns before and after
VCLK clk_src 0 PULSE(0 {vddd} 333.333n 1n 1n 207.333n 416.667n)
RCLK clk_src clk 50

* EN rises 2 ns after the edge at 1.1667 us, so the first conversion starts two edges later at 2 us.
* That is 831 ns after EN, the earliest any conversion can start.
VEN en_src 0 PWL(0 0 1.1687u 0 1.1697u {vddd})
REN en_src en 50

* trim code held from tt, as from the chip's fuses
VTRIM4 trim4_src 0 {vddd*trim4}
VTRIM3 trim3_src 0 {vddd*trim3}
VTRIM2 trim2_src 0 {vddd*trim2}
VTRIM1 trim1_src 0 {vddd*trim1}
VTRIM0 trim0_src 0 {vddd*trim0}
RTRIM4 trim4_src trim4 50
RTRIM3 trim3_src trim3 50
RTRIM2 trim2_src trim2 50
RTRIM1 trim1_src trim1 50
RTRIM0 trim0_src trim0 50

* input levels through 1 kOhm
* Each conversion takes 5 us from 2 us. Each later level is applied 3 us into the conversion before
* it, well after that conversion's bottom plates have left VIN.
VINSRC vin_src 0 PWL(0 0.25 5u 0.25 5.001u 0.45 10u 0.45 10.001u 0.05 15u 0.05 15.001u 0.85
+ 20u 0.85 20.001u 0.25 25u 0.25 25.001u 0.65)
RIN vin_src vin 1k

XDUT vdda vddd 0 vin vref vcm clk en trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar10

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save vdda vddd vref vcm vin done dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ vref_src vcm_src xdut.xcore.top xdut.xcore.topl xdut.xcore.vneg vdda#branch vrefsrc#branch vcmsrc#branch
tran 2n 32.5u 0 2n uic

* decode the output word
let half = v(vddd)[0] / 2
let code = (v(dout9) gt half) * 512 + (v(dout8) gt half) * 256 + (v(dout7) gt half) * 128
+ + (v(dout6) gt half) * 64 + (v(dout5) gt half) * 32 + (v(dout4) gt half) * 16
+ + (v(dout3) gt half) * 8 + (v(dout2) gt half) * 4 + (v(dout1) gt half) * 2 + (v(dout0) gt half)

* read each result 0.3 us after DONE, compare with floor(1024 VIN / VREF) at VREF = 0.9 V
let ideal = vector(6)
compose ideal values 284 512 56 967 284 739
let levels = vector(6)
compose levels values 0.25 0.45 0.05 0.85 0.25 0.65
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

* hold level of the top-switch gates at the first sampling instant (F1 at 2.625 us) and over the run
meas tran vneg_first find v(xdut.xcore.vneg) at=2.625u > /dev/null
meas tran vneg_high max v(xdut.xcore.vneg) from=2.625u to=32u > /dev/null
meas tran vneg_low min v(xdut.xcore.vneg) from=2.625u to=32u > /dev/null
echo "vneg_first_v = $&vneg_first"
echo "vneg_v = $&vneg_high"
echo "vneg_v = $&vneg_low"

* lowest plate voltages during conversions
meas tran top_low min v(xdut.xcore.top) from=2u to=32u > /dev/null
meas tran topl_low min v(xdut.xcore.topl) from=2u to=32u > /dev/null
echo "top_min_v = $&top_low"
echo "topl_min_v = $&topl_low"
.endc

.end
