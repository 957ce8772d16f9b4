huesar10 power-down entered during a conversion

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

* clock keeps running in power-down
VCLK clk_src 0 PULSE(0 {vddd} 333.333n 1n 1n 207.333n 416.667n)
RCLK clk_src clk 50

* EN falls in cycle 5 of the first conversion (R0 at 2 us, R5 at 4.083 us)
VEN en_src 0 PWL(0 0 1.1687u 0 1.1697u {vddd} 4.2u {vddd} 4.201u 0)
REN en_src en 50

* trim code held from tt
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

* input at the top of the range
VINSRC vin_src 0 0.85
RIN vin_src vin 1k

XDUT vdda vddd 0 vin vref vcm clk en trim4 trim3 trim2 trim1 trim0
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 done huesar10

.control
set num_threads=1

* Start from zero with uic, because the DC operating point of the floating plates fails to converge
save vdda vref_src vcm_src xdut.xcore.top xdut.xcore.topl xdut.xcore.vneg vdda#branch vrefsrc#branch vcmsrc#branch
tran 2n 9.2u 0 2n uic

* current over the last 2 us of 5 us in power-down, each source taken by magnitude
meas tran ivdda avg i(vdda) from=7.2u to=9.2u > /dev/null
meas tran ivref avg i(vrefsrc) from=7.2u to=9.2u > /dev/null
meas tran ivcm avg i(vcmsrc) from=7.2u to=9.2u > /dev/null
let current_na = 1e9 * (abs(ivdda) + abs(ivref) + abs(ivcm))
echo "current_na = $&current_na"

* plates and the hold level after EN falls
meas tran top_low min v(xdut.xcore.top) from=4.2u to=9.2u > /dev/null
meas tran topl_low min v(xdut.xcore.topl) from=4.2u to=9.2u > /dev/null
meas tran vneg_end find v(xdut.xcore.vneg) at=9.2u > /dev/null
echo "top_min_v = $&top_low"
echo "topl_min_v = $&topl_low"
echo "hold level at the end of power-down $&vneg_end V"
.endc

.end
