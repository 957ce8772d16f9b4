huesar8 bottom-plate switch settling

.include build/xschem/bpswitch.spice

* supplies, references and common mode
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcm vcm 0 {vcm}

* input: wake step to 0.85 V at the first R0, 0.85 to 0.05 V at the second
Vin vin_src 0 PWL(0 0 500n 0 501n 0.85 2500n 0.85 2501n 0.05)
Rin vin_src vin 1k

* SMP high from R0 to F1, twice
Vsmp smp_src 0 PWL(0 0 500n 0 501n {vddd} 1250n {vddd} 1251n 0 2500n 0 2501n {vddd} 3250n {vddd} 3251n 0)

* D: MSB trial after the first sample, VSS, a VREF step from VSS at 1750 ns,
* then low again from the second R0
Vd d_src 0 PWL(0 0 1250n 0 1251n {vddd} 1500n {vddd} 1501n 0 1750n 0 1751n {vddd} 2500n {vddd} 2501n 0)

* kit buffers on the digital supply
Xbsmp smp smp_src vddd 0 sg13g2_buf_2
Xbd d d_src vddd 0 sg13g2_buf_2

* switch and 16 Cu of load, 774 fF as one kit MIM (22.67 um square), top plate on VCM
Xsw vdd 0 vin vref bot smp d bpswitch
Xload vcm bot cap_cmim w=22.67e-6 l=22.67e-6

.control
set num_threads=1
save v(bot) v(vin_src) v(vref)
echo "running two samples and a VREF step"
tran 0.5n 3.3u 0 0.5n

* sampling error at each F1, and VREF error 250 ns after D rises from VSS
let wake_bot = -1
let reverse_bot = -1
let vref_bot = -1
let vref_level = -1
meas tran wake_bot find v(bot) at=1250n > /dev/null
meas tran reverse_bot find v(bot) at=3250n > /dev/null
meas tran vref_bot find v(bot) at=2001n > /dev/null
meas tran vref_level find v(vref) at=2001n > /dev/null
if wake_bot < 0 | reverse_bot < 0 | vref_bot < 0 | vref_level < 0
  echo "a level was not measured"
  quit 1
end
let lsb = vref_level/256
let error_wake = (wake_bot - 0.85)/lsb
let error_reverse = (reverse_bot - 0.05)/lsb
let error_vref = (vref_bot - vref_level)/lsb
let settle = error_wake
if abs(error_reverse) > abs(error_wake)
  let settle = error_reverse
end
echo "wake step error $&error_wake LSB, reverse step error $&error_reverse LSB"

echo "settle_lsb = $&settle"
echo "vref_settle_lsb = $&error_vref"
.endc

.end
