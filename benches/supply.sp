* bhima-buffer idle supply current
.param vdd=1.8 fast=1 pin_open=0
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}

* MODE PIN
* fast = 0.5 is a driver stuck at vdd/2. pin_open = 1 leaves the pin open through 1e15 ohm,
* because a parameter cannot remove an element.
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast {1k + pin_open*1e15}
Vin vs 0 dc 0.4
Rs vs vin 10k
XBUF vdd 0 vin vout fast bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* An operating point can settle in a false state, so the current is taken from a transient.
.control
set num_threads=1
tran 20n 40u
meas tran iavg avg i(Vdd) from=35u to=40u
meas tran vout_end avg v(vout) from=35u to=40u
let idd = -iavg*1e6
if abs(vout_end - 0.8) < 0.010
  echo "idd_ua = $&idd"
else
  echo "idd_ua = no_value (vout $&vout_end V, not within 10 mV of 0.8 V)"
end
.endc
.end
