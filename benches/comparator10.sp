huesar10 comparator noise referred to VIN

.include $ROOT/spice/huesar10_trim.spice

* supplies
Vdut vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias cell, enabled, on its own supply as in the comparator testbench of huesar8
Ven en 0 {vdd}
Xbias vlogic 0 en vbn bias

* inputs, noiseless so that the noise figure belongs to the comparator alone
Vinp inpsrc 0 dc {vcm}
Rinp inpsrc inp 100 noisy=0
Vinn innsrc 0 dc {vcm} ac 1
Rinn innsrc inn 1k noisy=0

* noise copy
* CLKC is held high while noiseless 1 kOhm loads hold the latch input pair drains near the supply,
* as at the start of a decision, so the pair stays in saturation and the latch cannot regenerate.
Xnoise vdd 0 inp inn vlogic vbn noiseout comparator
Rholdn vlogic xnoise.dn 1k noisy=0
Rholdp vlogic xnoise.dp 1k noisy=0

* attenuation of VIN at TOP: the split DAC with its trim switches, both top switches and the comparator's
* input, released at 1 us; then every sampling plate steps by 10 mV, as VIN would
VCM vcm_src 0 {vcm}
RCM vcm_src vcm 100
VCLK clk_src 0 PULSE(0 {vdd} 0 1n 1n 207.333n 416.667n)
RCLK clk_src clk 50
VSMPT smpt 0 PWL(0 {vdd} 1u {vdd} 1.001u 0)
VSAMPLE bin 0 PWL(0 0.45 1.5u 0.45 1.501u 0.46)
VZERO blow 0 0
VTRIM4 trim4 0 {vdd*trim4}
VTRIM3 trim3 0 {vdd*trim3}
VTRIM2 trim2 0 {vdd*trim2}
VTRIM1 trim1 0 {vdd*trim1}
VTRIM0 trim0 0 {vdd*trim0}
XVNEG vdd 0 clk vlogic vneg vneg
XDAC top topl bin bin bin bin bin blow blow blow blow blow bin tb4 tb3 tb2 tb1 tb0 0 cdac10
XTRIM4 tb4 trim4 0 trimswitch
XTRIM3 tb3 trim3 0 trimswitch
XTRIM2 tb2 trim2 0 trimswitch
XTRIM1 tb1 trim1 0 trimswitch
XTRIM0 tb0 trim0 0 trimswitch
XTOPM vdd 0 vneg top vcm smpt topswitch10
XTOPL vdd 0 vneg topl vcm smpt topswitch10
XLOAD vdd 0 vcm top 0 vbn loadout comparator

* A 1 TOhm shunt on every node gives the pump's coupled gates and the off trim plates a path at DC, so
* the operating point of the noise analysis converges without ngspice's transient fallback.
.option rshunt=1e12

.control
set num_threads=1

* measure the attenuation with the comparator in reset, as while sampling
echo "running the attenuation step"
save v(top) v(bin)
tran 1n 2u 0 1n uic
meas tran top_before find v(top) at=1.49u > /dev/null
meas tran top_after find v(top) at=1.99u > /dev/null
let attenuation = (top_after - top_before)/0.01
set attenuation_value = $&attenuation
echo "TOP moves $&attenuation V per volt of VIN"

* estimate the input noise of the comparator and refer it to VIN
* Integrate the output noise from 1 kHz to 1 GHz, the noise bandwidth 1/(2T) of a 0.5 ns integration window,
* and refer it to INN through the gain to the pair drains. Saving all is needed, because a save list leaves
* the noise analysis with nothing to record.
echo "running noise on the copy"
save all
ac lin 1 1k 1k
let latch_gain = mag(v(xnoise.dn) - v(xnoise.dp))
set latch_gain_value = $&latch_gain
noise v(xnoise.dn, xnoise.dp) vinn dec 20 1k 1G
let noise_inn = onoise_total/$latch_gain_value*1e6
let noise_uv = noise_inn/$attenuation_value
echo "noise estimate from .noise (transient devices are silent), $&noise_inn uV at the comparator input"
echo "attenuation = $attenuation_value"
echo "noise_uv = $&noise_uv"
.endc
.end
