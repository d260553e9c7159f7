* bhima-buffer gain bench: closed-loop gain as the best-fit slope of vout against vin over 0.2..0.6 V
* (the specification's input range), and the input pair's drain headroom at vin = 0.2 V (DR-1).
* The whole circuit (bhima_buffer: mode receiver, bias, core, divider) from {vdd}, the mode pin
* driven to {fast} through 1 kOhm, the input through the sensor's 10 kOhm, 2 pF (kit MIM) on vout.
.param vdd=1.8 fast=1
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vin vs 0 dc 0.4
Rs vs vin 10k
* leaves as in bhima_buffer (instance names and ports kept), so that the pair's nodes can be probed
* once the core is extracted (only a deck's own instances get their inner nets renamed)
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vout pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
* SAR sampling capacitor, 2 pF: cap_mim_m3_1 31.5 x 31.5 um
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* 4kT/q at the run's temperature: the pair's drain-source saturation voltage in weak inversion
Bkt ut4 0 V = 4*1.380649e-23*(temper+273.15)/1.602176634e-19
Rkt ut4 0 1meg
.control
set num_threads=1
dc Vin 0.2 0.6 0.005
let x = v(vs)
let y = v(vout)
* working circuit: vout at vin = 0.4 V within 10 mV of 0.8 V, else no value
let mid = y[length(y)/2]
let xmid = x[length(x)/2]
let giveup = 0
if abs(mid - 2*xmid) > 0.010
  let giveup = 1
  echo "note: vout $&mid V at vin $&xmid V: the amplifier does not follow"
end
set figure = gain
.include meas/slope.inc
* headroom: the pair's smaller source-drain voltage at vin = 0.2 V, less 4kT/q, in mV
let vsda = v(xcore.x1.s)[0] - v(xcore.x1.d1)[0]
let vsdb = v(xcore.x1.s)[0] - v(xcore.o1)[0]
let vsdmin = vsda
if vsdb < vsda
  let vsdmin = vsdb
end
let hr = (vsdmin - v(ut4)[0])*1000
if giveup > 0
  echo "headroom_mv = no_value (the amplifier does not follow its input)"
else
  echo "headroom_mv = $&hr"
end
.endc
.end
