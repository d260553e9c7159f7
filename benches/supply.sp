* bhima-buffer idle supply current
.param vdd=1.8 fast=1 pin_open=0 gain4=0 gain4_open=0 chop=0
.param vin={gain4 > 0.75 ? 0.2 : (gain4 > 0.25 ? 0.25 : 0.4)}
.csparam vinc={vin}
.csparam g4pin={gain4}
.include ../cells/bhima_buffer.spice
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
XBUF vdd 0 vin vout fast gain4 chop bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* An operating point can settle in a false state, so the current is taken from a transient.
.control
set num_threads=1
tran 20n 40u
meas tran iavg avg i(Vdd) from=35u to=40u
meas tran vout_end avg v(vout) from=35u to=40u
let idd = -iavg*1e6
let ok = 0
if abs(vout_end - 2*vinc) < 0.010
  if g4pin < 0.75
    let ok = 1
  end
end
if abs(vout_end - 4*vinc) < 0.010
  if g4pin > 0.25
    let ok = 1
  end
end
if ok > 0
  echo "idd_ua = $&idd"
else
  echo "idd_ua = no_value (vout $&vout_end V, not the input times the selected gain)"
end
.endc
.end
