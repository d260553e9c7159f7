* bhima-buffer loop bench: loop gain and phase margin of the gain-2 loop by Tian's method.
* The leaves are wired exactly as in bhima_buffer (a test compares this wiring with that cell),
* except that the probe Vprobe / Iprobe breaks the loop between the core's output (vx) and the node
* of the divider and the 2 pF load (vout) (DR-2). The measurement is benches/meas/tian.inc.
.param vdd=1.8 fast=1 pin_open=0 vin=0.4
Vdd vdd 0 {vdd}
* mode pin: {fast} x vdd through the driver's 1 kOhm; fast = 0.5 is a driver stuck at vdd/2, and
* pin_open = 1 leaves the pin unconnected (the resistor becomes 1e15 ohm, ~1 fA: a parameter cannot
* remove an element) (DR-6)
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast {1k + pin_open*1e15}
Vin vs 0 dc {vin}
Rs vs vin 10k
* --- leaves as in bhima_buffer (instance names and ports kept); XCORE's output is vx here
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vx pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
* --- Tian probe
Vprobe vx vout dc 0 ac 1
Iprobe 0 vx dc 0 ac 0
* SAR sampling capacitor, 2 pF: cap_mim_m3_1 31.5 x 31.5 um
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.control
set num_threads=1
op
let vo = v(vout)
let vi = v(vin)
* working circuit: the operating point holds vout within 10 mV of 2 vin, else no value
set okop = 0
if abs(vo - 2*vi) < 0.010
  set okop = 1
end
.include meas/tian.inc

* feedback factor v(fb)/v(vout) from the last AC run: C_fb against the lead capacitor Cf
if $okop > 0
  let vfb = v(fb)
  let vvout = v(vout)
  let fit_from = 1e6
  let fit_to = 2e7
  .include meas/betafit.inc
end
.endc
.end
