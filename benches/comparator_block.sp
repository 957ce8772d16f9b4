* drawn comparator testbench
.include build/xschem/comparator.spice

* supplies
Vdut vdd 0 {vdd}
Vlogic vlogic 0 {vdd}

* bias stand-in
* The current into the 2u/2u diode puts VBN where the bias cell puts it in the converter
* (0.262 V at tt, 0.326 V at ss_cold, 0.191 V at ff_hot), so the tail carries the converter's
* current (6.4, 3.5 and 11.7 uA), not the 9.5 uA at tt of the old 1 uA stand-in. Each corner
* has its own temperature, so the table is keyed on it.
Bbias vlogic vbn i = pwl(temper, -40, 0.416u, 27, 0.663u, 125, 1.110u)
XMB vbn vbn 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* clock, 250 ns reset and 250 ns decide
Vclk clksrc 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)
Xclkbuf clkc clksrc vlogic 0 sg13g2_buf_2

* inputs
* INN steps early in each reset, so the previous decision always has the opposite sign.
* The 1 kOhm and 0.85 pF stand for the DAC that drives INN in the converter.
Vinp inpsrc 0 dc {vcm}
XRinp inpsrc inp 0 rppd w=2e-6 l=0.5e-6 b=0 m=1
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
XRinn innsrc inn 0 rppd w=1e-6 l=3.62e-6 b=0 m=1
XCinn inn 0 cap_cmim w=23.78e-6 l=23.78e-6

* device under test and load
Xdut vdd 0 inp inn clkc vbn out comparator
Xload load out vlogic 0 sg13g2_buf_2

.control
set num_threads=1
save v(out) v(clkc) i(vdut) v(vbn) v(vdd)

* run the decisions
echo "running eight decisions"
tran 0.1n 4.3u 0 0.5n
linearize v(out) v(clkc) i(vdut) v(vbn) v(vdd)
let supply = mean(v(vdd))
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

* read the preamplifier current and VBN during a reset
let first = floor((2*period + 150n)/dt)
let last = floor((2*period + 240n)/dt)
let ipre_ua = -mean(i(vdut)[first,last])*1e6
echo "ipre_ua = $&ipre_ua"
let vbn_v = mean(v(vbn)[first,last])
echo "vbn_v = $&vbn_v"

* measure the preamplifier gain at 1 kHz with the latch in reset
echo "running preamplifier gain"
save v(xdut.prep) v(xdut.pren)
ac lin 1 1k 1k
let gain = mag(v(xdut.prep) - v(xdut.pren))
echo "gain = $&gain"
.endc
.end
