* bhima-buffer output noise bench
.param vdd=1.8 fast=1
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vin vs 0 dc 0.4 ac 1
Rs vs vin 10k
XBUF vdd 0 vin vout fast 0 0 bhima_buffer   $ gain4 low: gain 2; chop low: state 0
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* KLU gives wrong noise figures, so the sparse solver is kept for this deck.
.options sparse
.control
set num_threads=1
op
let vout_op = v(vout)
set vout_op = "$&vout_op"
noise v(vout) Vin dec 20 1 100meg 1

* DENSITY
* 20 points a decade from 1 Hz, so 1 kHz and 100 kHz are points 60 and 100.
setplot noise1
let grid_err = abs(frequency[60]/1k - 1) + abs(frequency[100]/100k - 1)
let nv_1k = onoise_spectrum[60]*1e9
let nv_100k = onoise_spectrum[100]*1e9
set grid_err = "$&grid_err"
set nv_1k = "$&nv_1k"
set nv_100k = "$&nv_100k"

* INTEGRATED, 1 HZ TO 100 MHZ
setplot noise2
let uv_total = onoise_total*1e6

* The totals go to the shares script only from a working circuit.
if abs($vout_op - 0.8) < 0.01 and $grid_err < 1e-3
  print all > noise_totals.txt
  echo "density_1k_nv = $nv_1k"
  echo "density_100k_nv = $nv_100k"
  echo "total_uv = $&uv_total"
else
  echo "total_uv = no_value (vout $vout_op V, grid error $grid_err)"
end
.endc
.end
