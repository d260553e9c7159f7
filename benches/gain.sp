* bhima-buffer closed-loop gain and input headroom
.param vdd=1.8 fast=1
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vin vs 0 dc 0.4
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* The leaves are instantiated here, with bhima_buffer's names and ports, because only a deck's own
* instances keep their inner nets reachable (the pair's nodes) once the core is extracted.
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vout pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* 4kT/q AT THE RUN'S TEMPERATURE
Bkt ut4 0 V = 4*1.380649e-23*(temper+273.15)/1.602176634e-19
Rkt ut4 0 1meg

.control
set num_threads=1
dc Vin 0.2 0.6 0.005
let x = v(vs)
let y = v(vout)

* WORKING CIRCUIT
* No figure is printed unless vout at vin = 0.4 V is within 10 mV of 0.8 V.
let mid = y[length(y)/2]
let xmid = x[length(x)/2]
let giveup = 0
if abs(mid - 2*xmid) > 0.010
  let giveup = 1
  echo "note: vout $&mid V at vin $&xmid V: the amplifier does not follow"
end

* BEST-FIT SLOPE
set figure = gain
.include meas/slope.inc

* PAIR HEADROOM AT VIN = 0.2 V
* The smaller of the pair's two source-drain voltages, less 4kT/q, in mV.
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
