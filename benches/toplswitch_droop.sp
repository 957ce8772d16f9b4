huesar8 TOPL switch droop while holding

.include build/xschem/toplswitch.spice

* supplies and common mode
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vref vref 0 {vref}

* SMPT held low through a kit buffer
Vsmpt smpt_src 0 0
Xbsmpt smpt smpt_src vddd 0 sg13g2_buf_2

* TOPL's total capacitance, 17 Cu of 47.9 fF, as one kit MIM (23.24 um square)
Xtopl vdd 0 topl vcm smpt toplswitch
Xload topl 0 cap_cmim w=23.24e-6 l=23.24e-6

* TOPL starts at its highest level, VCM plus the swing of LSB code 1111
.ic v(topl)=1.25

.control
set num_threads=1
save v(topl) v(vref)
echo "holding TOPL for 4 us"
tran 1n 4u 0 5n

* check the start level, then refer the charge lost in 4 us to VIN
let topl_start = -1
let topl_end = -1
meas tran topl_start find v(topl) at=0 > /dev/null
meas tran topl_end find v(topl) at=4u > /dev/null
if abs(topl_start - 1.25) > 1e-3
  echo "TOPL started at $&topl_start V, not at 1.25 V"
  quit 1
end
if topl_end < 0
  echo "no TOPL level at 4 us"
  quit 1
end
echo "TOPL starts at $&topl_start V and ends at $&topl_end V"

* one LSB is the charge of one LSB-side unit switched by VREF, Cu VREF = 17 Cu VREF / 17
let droop = 17*(topl_end - topl_start)/v(vref)[0]
echo "droop_lsb = $&droop"
.endc

.end
