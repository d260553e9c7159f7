* bhima-buffer model bench, loop run: the loop gain T by Tian's method and the feedback factor
* beta = v(fb)/v(vout) on the same AC axis, for the model's A = T/beta, p2 and divider fit.
* Wired as benches/loop.sp (the leaves as in bhima_buffer, the probe between the core's output vx
* and the divider and load node vout). A third AC run drives the input with the loop closed, so that
* fb is seen taking part of its charge from vin through the pair. Writes loop.dat (frequency, then
* T, v(vin), v(fb), v(vout) of the shunt run, each as real and imaginary parts) and closed.dat (the
* same node voltages of the third run), and prints the operating point.
.param vdd=1.8 fast=1 vin=0.4
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vin vs 0 dc {vin}
Rs vs vin 10k
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vx pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
Vprobe vx vout dc 0 ac 1
Iprobe 0 vx dc 0 ac 0
* SAR sampling capacitor, 2 pF: cap_mim_m3_1 31.5 x 31.5 um
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.control
set num_threads=1
op
let vo = v(vout)
let vi = v(vin)
let vdiff = v(vin) - v(fb)
let idiv = i(Vprobe)
set okop = 0
if abs(vo - 2*vi) < 0.010
  set okop = 1
end
echo "op_vout = $&vo"
echo "op_vin_fb = $&vdiff"
echo "op_idiv = $&idiv"
.include meas/tian.inc

set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata loop.dat tl v(vin) v(fb) v(vout)

* closed loop, input driven
alter @Iprobe[acmag] = 0
alter @Vprobe[acmag] = 0
alter @Vin[acmag] = 1
ac dec 50 1 1g
wrdata closed.dat v(vin) v(fb) v(vout)
.endc
.end
