* bhima-buffer supply rejection bench
.param vdd=1.8 fast=1
.include ../cells/bhima_buffer.spice
Vdd vdd 0 dc {vdd} ac 1
Rfast_high vdd fast {fast > 0.5 ? 1k : 1e12}
Rfast_low fast 0 {fast > 0.5 ? 1e12 : 1k}
Vin vs 0 dc 0.4
Rs vs vin 10k
XBUF vdd 0 vin vout fast 0 0 bhima_buffer   $ gain4 low: gain 2; chop low: state 0
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* A logic high on the mode pin comes from the same supply, so it carries the ripple too.
.control
set num_threads=1
op
let vout_op = v(vout)
set vout_op = "$&vout_op"
ac dec 20 10 10meg

* INPUT-REFERRED, GAIN 2
* 20 points a decade from 10 Hz, so 1 kHz and 100 kHz are points 40 and 80.
let grid_err = abs(frequency[40]/1k - 1) + abs(frequency[80]/100k - 1)
let psrr_1k = 20*log10(2/vm(vout)[40])
let psrr_100k = 20*log10(2/vm(vout)[80])
if abs($vout_op - 0.8) < 0.01 and grid_err < 1e-3
  echo "psrr_1k_db = $&psrr_1k"
  echo "psrr_100k_db = $&psrr_100k"
else
  echo "psrr_1k_db = no_value (vout $vout_op V, grid error $&grid_err)"
end
.endc
.end
