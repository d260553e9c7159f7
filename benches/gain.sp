* bhima-buffer closed-loop gain and input headroom
.param vdd=1.8 fast=1 gain4=0 gain4_open=0 chop=0
.csparam gnom={gain4 ? 4 : 2}
.csparam vlo={gain4 ? 0.1 : 0.2}
.csparam vhi={gain4 ? 0.3 : 0.6}
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k

* GAIN PIN
* gain4_open = 1 leaves the pin open through 1e15 ohm, because a parameter cannot remove an element.
Vgain4 gsrc 0 {gain4*vdd}
Rgain4 gsrc gain4 {1k + gain4_open*1e15}
Vchop chop 0 {chop*vdd}
Vin vs 0 dc 0.4
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* The leaves are instantiated here, with bhima_buffer's names and ports, because only a deck's own
* instances keep their inner nets reachable (the pair's nodes) once the core is extracted.
XMODE vdd 0 fast fm fm_b bhima_mode
XGAIN vdd 0 gain4 g4 g4_b bhima_mode
XCHOP vdd 0 chop c c_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin inn vout pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn 0 g4 g4_b bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* The KLU solver, because with the sparse solver the receivers' logic made Newton fail at every
* point, and the gmin-stepping fallback once landed on a false solution. reltol 1e-5, because
* with the default 1e-3 a point solved by gmin stepping may stop up to 1 mV from the true one at
* vout: it gave 0.62 mV of integral nonlinearity at ss_cold, gain 4, chop state 1, against 0.014
* mV in state 0, and 0.014 mV once solved to 1e-5 (design notes, item 62).
.options klu reltol=1e-5

* 4kT/q AT THE RUN'S TEMPERATURE
Bkt ut4 0 V = 4*1.380649e-23*(temper+273.15)/1.602176634e-19
Rkt ut4 0 1meg

.control
set num_threads=1
dc Vin $&vlo $&vhi 0.005

* FALSE POINTS
* Newton still fails at most points on the extracted leaves, and its gmin-stepping fallback once
* left a point 49 mV off the line. A point more than 20 mV off the line through mid-range at the
* nominal gain is such a false solution (a 0.5% slope error moves the ends by 2 mV), so the sweep
* is then solved again by the pseudo-transient operating point alone, which is slower but found
* no false point.
let stray = vecmax(abs(v(vout) - v(vout)[length(v(vout))/2] - gnom*(v(vs) - v(vs)[length(v(vs))/2])))
if stray > 0.020
  echo "note: a point of the sweep lies $&stray V off the line; solved again"
  option gminsteps=0 srcsteps=0 noopiter
  dc Vin $&vlo $&vhi 0.005
end
let x = v(vs)
let y = v(vout)

* WORKING CIRCUIT
* No figure is printed unless vout at mid-range is within 5 mV of input offset of the gain times vin.
let mid = y[length(y)/2]
let xmid = x[length(x)/2]
let giveup = 0
if abs(mid - gnom*xmid) > 0.005*gnom
  let giveup = 1
  echo "note: vout $&mid V at vin $&xmid V: the amplifier does not follow"
end
let stray = vecmax(abs(y - mid - gnom*(x - xmid)))
if stray > 0.020
  let giveup = 1
  echo "note: a point of the sweep still lies $&stray V off the line"
end

* BEST-FIT SLOPE
set figure = gain
.include meas/slope.inc

* PAIR HEADROOM AT THE BOTTOM OF THE RANGE
* The smaller of the pair's two source-drain voltages, less 4kT/q, in mV.
let vsda = v(xcore.x1.s)[0] - v(xcore.x1.da)[0]
let vsdb = v(xcore.x1.s)[0] - v(xcore.x1.db)[0]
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
