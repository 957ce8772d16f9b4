huesar8 top switch droop while holding

.include build/xschem/topswitch.spice

* supplies and common mode
Vvdd vdd 0 {vdd}
Vvddd vddd 0 {vddd}
Vcm vcm_src 0 {vcm}
Rcm vcm_src vcm 100
Vref vref 0 {vref}

* SMPT held low through a kit buffer
Vsmpt smpt_src 0 0
Xbsmpt smpt smpt_src vddd 0 sg13g2_buf_2

* TOP's total capacitance, 23.4 Cu of 48.4 fF, as one kit MIM (27.42 um square)
Xtop vdd 0 top vcm smpt topswitch
Xload top 0 cap_cmim w=27.42e-6 l=27.42e-6

* TOP starts at its lowest level, after a 0.9 V sample at the MSB trial
.ic v(top)=0.137

.control
set num_threads=1
save v(top) v(vref)
echo "holding TOP for 4 us"
tran 1n 4u 0 5n

* check the start level, then refer the 4 us change to VIN
let top_start = -1
let top_end = -1
meas tran top_start find v(top) at=0 > /dev/null
meas tran top_end find v(top) at=4u > /dev/null
if abs(top_start - 0.137) > 1e-3
  echo "TOP started at $&top_start V, not at 0.137 V"
  quit 1
end
if top_end < 0
  echo "no TOP level at 4 us"
  quit 1
end
echo "TOP starts at $&top_start V and ends at $&top_end V"

* C/(16 Cu) = 23.4/16 = 1.4625
let lsb = v(vref)[0]/256
let droop = 1.4625*(top_end - top_start)/lsb
echo "droop_lsb = $&droop"
.endc

.end
