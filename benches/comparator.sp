* comparator testbench
.include build/xschem/comparator.spice
.include build/xschem/bias.spice

* supplies
Vdut vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias cell, enabled, on its own supply so that ipre_ua stays the comparator's
Ven en 0 {vdd}
Xbias vlogic 0 en vbn bias

* clock
Vclk clksrc 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Xclkbuf clkc clksrc vlogic 0 sg13g2_buf_2

* inputs
* INN steps early in each reset, so the previous decision always has the opposite sign.
* The source resistors are noiseless so that the noise figure belongs to the comparator alone.
Vinp inpsrc 0 dc {vcm}
Rinp inpsrc inp 100 noisy=0
Vinn cmn 0 dc {vcm} ac 1
Vstep innsrc cmn pwl(0 0
+ 10n 0 11n 0.4
+ 510n 0.4 511n -0.4
+ 1010n -0.4 1011n 0.88m
+ 1510n 0.88m 1511n -0.88m
+ 2010n -0.88m 2011n 1.76m
+ 2510n 1.76m 2511n -1.76m
+ 3010n -1.76m 3011n 0.4
+ 3510n 0.4 3511n -0.88m)
Rinn innsrc inn 1k noisy=0
Cinn inn 0 0.85p

* device under test and load
Xdut vdd 0 inp inn clkc vbn out comparator
Xload load out vlogic 0 sg13g2_buf_2

* noise copy
* This copy evaluates with CLKC held high while noiseless 1 kOhm loads hold the latch input pair drains near the
* supply, as at the start of a decision, so the pair stays in saturation and the latch cannot regenerate.
Xnoise vlogic 0 inp inn vlogic vbn noiseout comparator
Rholdn vlogic xnoise.dn 1k noisy=0
Rholdp vlogic xnoise.dp 1k noisy=0

.control
set num_threads=1
save v(out) v(clkc) i(vdut) v(xdut.prep) v(xdut.pren) v(vdd) v(vbn)

* run the decisions
echo "running eight decisions"
tran 0.1n 4.3u 0 0.5n
linearize v(out) v(clkc) i(vdut) v(vdd) v(vbn)
let supply = mean(v(vdd))
set supply_value = $&supply
let half = supply/2
let dt = 0.1n
let period = 500n

* count wrong decisions
* Each decision is read at the end of its evaluation and again at the end of the following reset.
let expected = vector(8)
compose expected values 0 1 0 1 0 1 0 1
let errors = 0
let k = 0
while k < 8
  let late_eval = floor((k*period + 495n)/dt)
  let late_reset = floor(((k+1)*period + 245n)/dt)
  let high_eval = v(out)[late_eval] gt half
  let high_reset = v(out)[late_reset] gt half
  let wrong = (high_eval ne expected[k]) or (high_reset ne expected[k])
  let errors = errors + wrong
  let k = k + 1
end
echo "errors = $&errors"

* time the half-LSB decisions
* Each crossing is found by counting samples on the starting side of the window, then interpolating.
let tdec = 0
foreach cycle 4 5
  let first = floor(($cycle*period + 240n)/dt)
  let last = floor(($cycle*period + 300n)/dt)
  let clk_low = v(clkc)[first,last] lt half
  let j = floor(first + mean(clk_low)*(last - first + 1) + 0.5)
  let t_clock = (j - 1 + (half - v(clkc)[j-1])/(v(clkc)[j] - v(clkc)[j-1]))*dt
  let first = floor(($cycle*period + 245n)/dt)
  let last = floor(($cycle*period + 495n)/dt)
  let out_high = v(out)[first,last] gt half
  let out_start = v(out)[first] gt half
  if out_start
    let j = floor(first + mean(out_high)*(last - first + 1) + 0.5)
  else
    let j = floor(first + (1 - mean(out_high))*(last - first + 1) + 0.5)
  end
  let t_out = (j - 1 + (half - v(out)[j-1])/(v(out)[j] - v(out)[j-1]))*dt
  let delay = t_out - t_clock
  if delay gt tdec
    let tdec = delay
  end
end
let tdec_ns = tdec*1e9
echo "tdec_ns = $&tdec_ns"

* read the preamp current during a reset
let first = floor((2*period + 150n)/dt)
let last = floor((2*period + 240n)/dt)
let ipre_ua = -mean(i(vdut)[first,last])*1e6
echo "ipre_ua = $&ipre_ua"
let vbn_v = mean(v(vbn)[first,last])
echo "VBN from the bias cell $&vbn_v V"

* measure the preamp gain at 1 kHz with the latch in reset
echo "running preamp gain"
ac lin 1 1k 1k
let gain = mag(v(xdut.prep) - v(xdut.pren))
echo "gain = $&gain"

* estimate the input noise
* Integrate the output noise from 1 kHz to 1 GHz, the noise bandwidth 1/(2T) of a 0.5 ns integration window,
* and refer it to INN through the gain to the pair drains. Saving all is needed, because a save list leaves
* the noise analysis with nothing to record.
echo "running noise on the copy"
save all
ac lin 1 1k 1k
let latch_gain = mag(v(xnoise.dn) - v(xnoise.dp))
set latch_gain_value = $&latch_gain
noise v(xnoise.dn, xnoise.dp) vinn dec 20 1k 1G
let noise_uv = onoise_total/$latch_gain_value*1e6
echo "noise estimate from .noise (transient devices are silent)"
echo "noise_uv = $&noise_uv"
.endc
.end
