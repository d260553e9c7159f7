* bhima-buffer supply rejection bench
.param vdd=1.8 fast=1
.include ../cells/bhima_buffer.spice
Vdd vdd 0 dc {vdd} ac 1
Rfast_high vdd fast {fast > 0.5 ? 1k : 1e12}
Rfast_low fast 0 {fast > 0.5 ? 1e12 : 1k}
Vin vs 0 dc 0.4
Rs vs vin 10k
XBUF vdd 0 vin vout fast bhima_buffer
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* A logic high on the mode pin comes from the same supply, so it carries the ripple too.
.control
set num_threads=1
op
let vout_op = v(vout)
set vout_op = "$&vout_op"
ac dec 20 10 10meg

* INPUT-REFERRED, GAIN 2
meas ac supply_gain_1k find vm(vout) at=1k
meas ac supply_gain_100k find vm(vout) at=100k
let psrr_1k = 20*log10(2/supply_gain_1k)
let psrr_100k = 20*log10(2/supply_gain_100k)
if abs($vout_op - 0.8) < 0.01
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "psrr_1k_db = no_value (vout $vout_op V, not within 10 mV of 0.8 V)"
end
.endc
.end
