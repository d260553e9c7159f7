* bhima_core alone as a unity-gain follower into 2 pF
.param vdd=1.8 fast=1 gain4=0 chop=0
.param iu={fast ? 2.0u : 0.3u}
Vdd vdd 0 {vdd}

* BIAS, MODE, GAIN AND CHOP
* Iu into a diode of the bias block's own two units, so the core sees the pbias it is designed for.
XPD1 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
Iu pbias 0 {iu}
Vfm fms 0 {fast*vdd}
Rfm fms fm 1k
Vfmb fmbs 0 {(1 - fast)*vdd}
Rfmb fmbs fm_b 1k
Vg4 g4s 0 {gain4*vdd}
Rg4 g4s g4 1k
Vg4b g4bs 0 {(1 - gain4)*vdd}
Rg4b g4bs g4_b 1k
Vc cs 0 {chop*vdd}
Rc cs c 1k
Vcb cbs 0 {(1 - chop)*vdd}
Rcb cbs c_b 1k

* CORE AND LOAD
Vin vs 0 dc 0.8
Rs vs inp 10k
XCORE vdd 0 inp vout vout pbias fm fm_b g4 g4_b c c_b bhima_core
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
set num_threads=1
op
let err = 1000*(v(vout) - v(inp))
let idd = -i(Vdd)*1e6
let vo = v(vout)

* WORKING CORE
if abs(err) < 50
  echo "follower_err_mv = $&err"
  echo "idd_ua = $&idd"
else
  echo "follower_err_mv = no_value (vout $&vo V)"
end
.endc
.end
