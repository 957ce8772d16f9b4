huesar8 power-down entered during a conversion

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

* clock keeps running in power-down
VCLK clk_src 0 PULSE(0 {vddd} 0.5u 1n 1n 249n 500n)
RCLK clk_src clk 50

* EN falls in cycle 5 of the first conversion (R0 at 2 us, R5 at 4.5 us)
VEN en_src 0 PWL(0 0 1.002u 0 1.003u {vddd} 4.6u {vddd} 4.601u 0)
REN en_src en 50

* input at the top of the range
VINSRC vin_src 0 0.85
RIN vin_src vin 1k

XDUT vdda vddd 0 vin vref vcm clk en dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar8

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save vdda vref_src vcm_src xdut.xcore.top xdut.xcore.topl vdda#branch vrefsrc#branch vcmsrc#branch
tran 2n 9.6u 0 2n uic

* current over the last 2 us of 5 us in power-down, each source taken by magnitude
meas tran ivdda avg i(vdda) from=7.6u to=9.6u > /dev/null
meas tran ivref avg i(vrefsrc) from=7.6u to=9.6u > /dev/null
meas tran ivcm avg i(vcmsrc) from=7.6u to=9.6u > /dev/null
let current_na = 1e9 * (abs(ivdda) + abs(ivref) + abs(ivcm))
echo "current_na = $&current_na"

* plates after EN falls
meas tran top_low min v(xdut.xcore.top) from=4.6u to=9.6u > /dev/null
meas tran topl_low min v(xdut.xcore.topl) from=4.6u to=9.6u > /dev/null
echo "top_min_v = $&top_low"
echo "topl_min_v = $&topl_low"
.endc

.end
