* bhima-buffer loop gain and phase margin
.param vdd=1.8 fast=1 pin_open=0 vin=0.4
Vdd vdd 0 {vdd}

* MODE PIN
* fast = 0.5 is a driver stuck at vdd/2. pin_open = 1 leaves the pin open through 1e15 ohm,
* because a parameter cannot remove an element.
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast {1k + pin_open*1e15}
Vin vs 0 dc {vin}
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* A probe outside bhima_buffer would sit in the load branch only, so the leaves are wired here as
* in that cell (a test compares the wiring), with XCORE's output on vx.
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vx pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* TIAN PROBE
Vprobe vx vout dc 0 ac 1
Iprobe 0 vx dc 0 ac 0

.control
set num_threads=1
op
let vo = v(vout)
let vi = v(vin)

* WORKING CIRCUIT
set okop = 0
if abs(vo - 2*vi) < 0.010
  set okop = 1
end

* LOOP GAIN
.include meas/tian.inc
wrdata loop_response.txt tdb tph

* FEEDBACK FACTOR
* v(fb)/v(vout) from the last AC run gives C_fb against the lead capacitor Cf.
if $okop > 0
  let vfb = v(fb)
  let vvout = v(vout)
  let fit_from = 1e6
  let fit_to = 2e7
  .include meas/betafit.inc
end
.endc
.end
