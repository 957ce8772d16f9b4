huesar8 sampling switches and split DAC

.include build/xschem/bpswitch.spice
.include build/xschem/topswitch.spice
.include build/xschem/toplswitch.spice
.include build/xschem/cdac.spice

* supplies and references
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vref vref_src 0 {vref}
Rref vref_src vref 100
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100

* input: wake step, reverse step, ramp, mid level, high level for the R2 dip
* The ramp starts at -0.05 V so that tracking is steady when VIN passes 0 V.
Vin vin_src 0 PWL(0 0 500n 0 501n 0.85 6000n 0.85 6001n 0.05 7500n 0.05 7501n -0.05 8250n -0.05 10750n 0.95 10751n 0.45
+ 13000n 0.45 13001n 0.85)
Rin vin_src vin 1k

* sample phases
Vsmp smp_src 0 PWL(0 0 500n 0 501n {vddd} 1500n {vddd} 1501n 0 6000n 0 6001n {vddd} 7000n {vddd} 7001n 0
+ 7750n 0 7751n {vddd} 11250n {vddd} 11251n 0 13000n 0 13001n {vddd} 14000n {vddd} 14001n 0)
Vsmpt smpt_src 0 PWL(0 {vddd} 1250n {vddd} 1251n 0 6000n 0 6001n {vddd} 6750n {vddd} 6751n 0
+ 7250n 0 7251n {vddd} 11000n {vddd} 11001n 0 13000n 0 13001n {vddd} 13750n {vddd} 13751n 0)

* trial codes: 0111_0000 held for the droop, 1111_0010 before the second sample,
* 1010_0000 for the recovery, then 1000_0000 and the B0..B4 steps, and 1000_0000 after the last sample
Vd7 d7_src 0 PWL(0 0 5750n 0 5751n {vddd} 6000n {vddd} 6001n 0 7000n 0 7001n {vddd} 7750n {vddd} 7751n 0
+ 11250n 0 11251n {vddd} 13000n {vddd} 13001n 0 14000n 0 14001n {vddd})
Vd6 d6_src 0 PWL(0 0 1500n 0 1501n {vddd} 6000n {vddd} 6001n 0)
Vd5 d5_src 0 PWL(0 0 1500n 0 1501n {vddd} 6000n {vddd} 6001n 0 7000n 0 7001n {vddd} 7750n {vddd} 7751n 0)
Vd4 d4_src 0 PWL(0 0 1500n 0 1501n {vddd} 6000n {vddd} 6001n 0 12750n 0 12751n {vddd} 13000n {vddd} 13001n 0)
Vd3 d3_src 0 PWL(0 0 12500n 0 12501n {vddd})
Vd2 d2_src 0 PWL(0 0 12250n 0 12251n {vddd})
Vd1 d1_src 0 PWL(0 0 5750n 0 5751n {vddd} 6000n {vddd} 6001n 0 12000n 0 12001n {vddd})
Vd0 d0_src 0 PWL(0 0 11750n 0 11751n {vddd})

* kit buffers on the digital supply
Xbsmp smp smp_src vddd 0 sg13g2_buf_2
Xbsmpt smpt smpt_src vddd 0 sg13g2_buf_2
Xbd7 d7 d7_src vddd 0 sg13g2_buf_2
Xbd6 d6 d6_src vddd 0 sg13g2_buf_2
Xbd5 d5 d5_src vddd 0 sg13g2_buf_2
Xbd4 d4 d4_src vddd 0 sg13g2_buf_2
Xbd3 d3 d3_src vddd 0 sg13g2_buf_2
Xbd2 d2 d2_src vddd 0 sg13g2_buf_2
Xbd1 d1 d1_src vddd 0 sg13g2_buf_2
Xbd0 d0 d0_src vddd 0 sg13g2_buf_2

* bottom-plate switches
X7 vdd 0 vin vref b7 smp d7 bpswitch
X6 vdd 0 vin vref b6 smp d6 bpswitch
X5 vdd 0 vin vref b5 smp d5 bpswitch
X4 vdd 0 vin vref b4 smp d4 bpswitch
XS vdd 0 vin vref bs smp 0 bpswitch
X3 vdd 0 vin vref b3 0 d3 bpswitch
X2 vdd 0 vin vref b2 0 d2 bpswitch
X1 vdd 0 vin vref b1 0 d1 bpswitch
X0 vdd 0 vin vref b0 0 d0 bpswitch

* array and top switches
Xdac top topl b7 b6 b5 b4 b3 b2 b1 b0 bs 0 cdac
Vcmtop vcm vcmtop 0
Xtop vdd 0 top vcmtop smpt topswitch
Xtopl vdd 0 topl vcm smpt toplswitch

.control
set num_threads=1
save v(top) v(topl) v(vin_src) v(b7) v(b6) v(b5) v(b4) v(bs) i(vcmtop)
echo "running the conversion sequence"
tran 0.5n 14.2u 0 4n

* unit capacitor from the charge of the wake sample, while TOP sits at VCM
meas tran charge_sample integ i(vcmtop) from=500n to=1250n > /dev/null
let swing = 0
let weights = vector(5)
compose weights values 8 4 2 1 1
let k = 0
foreach plate b7 b6 b5 b4 bs
  let level_start = -1
  let level_end = -1
  meas tran level_start find v($plate) at=500n > /dev/null
  meas tran level_end find v($plate) at=1250n > /dev/null
  let swing = swing + weights[k]*(level_end - level_start)
  let k = k + 1
end
let unit = -charge_sample/swing

* charge that VCM delivers into TOP across the last R2, less the same length of steady leakage
meas tran charge_edge integ i(vcmtop) from=13998n to=14048n > /dev/null
meas tran charge_quiet integ i(vcmtop) from=14098n to=14148n > /dev/null
meas tran dip_low min v(top) from=13998n to=14048n > /dev/null
let dip = -(charge_edge - charge_quiet)/(16*unit)/(0.9/256)
set dip_value = "$&dip"
echo "unit capacitor $&unit F, TOP at the last R2 down to $&dip_low V"
echo "charge from VCM across that R2 $&charge_edge C, steady leakage $&charge_quiet C"

* resample on a 0.5 ns grid so times map to indices
linearize v(top) v(topl) v(vin_src) v(b7) v(b6) v(b5) v(b4) v(bs)
let step = 0.5e-9
let lsb = 0.9/256
let vcm_ideal = 0.45
let held = (8*v(b7) + 4*v(b6) + 2*v(b5) + v(b4) + v(bs))/16 - v(top)

* sampling error at each F1
let error_wake = (held[2498] - (v(vin_src)[2498] - vcm_ideal))/lsb
let error_reverse = (held[13498] - (v(vin_src)[13498] - vcm_ideal))/lsb
let settle = error_wake
if abs(error_reverse) > abs(error_wake)
  let settle = error_reverse
end
echo "wake step error $&error_wake LSB, reverse step error $&error_reverse LSB"

* TOPL's distance from VCM at the reverse step's F1, as charge on its 17 Cu against Cu VREF
let topl_settle = 17*(v(topl)[13498] - vcm_ideal)/(256*lsb)
echo "topl_settle_lsb = $&topl_settle"

* B0..B4 steps on the floating array, with the drift of a quiet window removed
let drift = v(top)[23498] - v(top)[22998]
let w0 = v(top)[23998] - v(top)[23498] - drift
let w1 = v(top)[24498] - v(top)[23998] - drift
let w2 = v(top)[24998] - v(top)[24498] - drift
let w3 = v(top)[25498] - v(top)[24998] - drift
let w4 = v(top)[25998] - v(top)[25498] - drift
let a = (w0 + w1 + w2 + w3)/(15*w4)
let dnl = 15*(1 - 16*a)
let to_input = 0.9/(16*w4)
echo "B4 step $&w4 V, bridge weight $&a"

* droop over 4 us with TOP at its lowest
let top_low = v(top)[3200]
let droop = (v(top)[11200] - v(top)[3200])*to_input/lsb
echo "TOP during the droop window $&top_low V"

* recovery of TOP from about VCM + 0.45 V
let start = v(top)[14498]
let threshold = vcm_ideal + (start - vcm_ideal)/exp(1)
let window = v(top)[14502,15498]
let above = window gt threshold
let recovery = (mean(above)*length(above) + 3)*step*1e9
echo "TOP before the top switch closes $&start V"

* tracking delay on the 0.4 V/us ramp
let slope = 1/2.5e-6
let lag = (v(vin_src) - (v(b7)*8 + v(b6)*4 + v(b5)*2 + v(b4) + v(bs))/16 + v(top) - vcm_ideal)/slope*1e9
let delays = vector(9)
let k = 0
while k < 9
  let level = 0.1125*k
  let index = floor((8250e-9 + (level + 0.05)/slope)/step + 0.5)
  let delays[k] = lag[index]
  let k = k + 1
end
let spread = vecmax(delays) - vecmin(delays)
echo "tracking delays in ns from 0 to 0.9 V"
print delays

echo "settle_lsb = $&settle"
echo "recovery_ns = $&recovery"
echo "droop_lsb = $&droop"
echo "track_spread_ns = $&spread"
echo "boundary_dnl_lsb = $&dnl"
echo "dip_lsb = $dip_value"
.endc

.end
