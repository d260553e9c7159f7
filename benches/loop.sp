* bhima-buffer loop gain and phase margin
.param vdd=1.8 fast=1 pin_open=0 gain4=0 gain4_open=0 chop=0
.param vin={gain4 > 0.75 ? 0.2 : (gain4 > 0.25 ? 0.25 : 0.4)}
.csparam g4pin={gain4}
Vdd vdd 0 {vdd}

* MODE, GAIN AND CHOP PINS
* fast, gain4 or chop = 0.5 is a driver stuck at vdd/2, which may give either state. With gain4
* there the input sits at 0.25 V, inside the range of both gains. pin_open = 1 and gain4_open = 1
* leave a pin open through 1e15 ohm, because a parameter cannot remove an element.
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast {1k + pin_open*1e15}
Vgain4 gsrc 0 {gain4*vdd}
Rgain4 gsrc gain4 {1k + gain4_open*1e15}
Vchop csrc 0 {chop*vdd}
Rchop csrc chop 1k
Vin vs 0 dc {vin}
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* A probe outside bhima_buffer would sit in the load branch only, so the leaves are wired here as
* in that cell (a test compares the wiring), with XCORE's output on vx.
XMODE vdd 0 fast fm fm_b bhima_mode
XGAIN vdd 0 gain4 g4 g4_b bhima_mode
XCHOP vdd 0 chop c c_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin inn vx pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn 0 g4 g4_b bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* The KLU solver, because with the sparse solver the receivers' logic made Newton fail at every
* point, and the gmin-stepping fallback once landed on a false solution.
.options klu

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
  if g4pin < 0.75
    set okop = 1
  end
end
if abs(vo - 4*vi) < 0.010
  if g4pin > 0.25
    set okop = 1
  end
end

* LOOP GAIN
.include meas/tian.inc
wrdata loop_response.txt tdb tph

* FEEDBACK FACTOR
* v(inn)/v(vout) from the last AC run gives C_fb against the lead capacitance across the upper
* units: Cf = CFA + CFB at gain 2, CFA at gain 4.
if $okop > 0
  let vfb = v(inn)
  let vvout = v(vout)
  let fit_from = 1e6
  let fit_to = 2e7
  .include meas/betafit.inc
end
.endc
.end
