* bhima-buffer bias start-up from a supply ramp
.param vdd=1.7 fast=1 ramp=100u
.param ibias_design={fast ? 2.77u : 1.07u}   $ bias block's supply current at tt: core, Iu and detector
Vdd vdd 0 PWL(0 0 {ramp} {vdd})
Vmeterb vdd vdd_b dc 0

* A logic high on the mode pin follows the supply.
Vfast fsrc 0 PWL(0 0 {ramp} {fast*vdd})
Rfast fsrc fast 1k
Vin vs 0 PWL(0 0 {ramp} 0.4)
Rs vs vin 10k

* LEAVES AS IN BHIMA_BUFFER
* XBIAS's supply runs through the meter Vmeterb, so that its own current can be read.
XMODE vdd 0 fast fm fm_b bhima_mode
XBIAS vdd_b 0 fm fm_b pbias bhima_bias
XCORE vdd 0 vin fb vout pbias fm fm_b bhima_core
XDIV  vout fb 0 bhima_divider
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5   $ SAR sampling capacitor, 2 pF

* DESIGN CURRENT, READ BY THE CONTROL BLOCK
Vdes ndes 0 {ibias_design}
Rdes ndes 0 1meg

* Power-up starts from every node at 0 V with no operating point (uic). Gear integration is used
* because the trapezoidal rule rang +-7% on the metered current at each step of the ramp, which alone
* kept it outside the 5% band until 100 us.
.options method=gear
.tran 50n {ramp+200u} 0 200n uic
.control
set num_threads=1
save v(vdd) v(vout) v(vin) i(Vmeterb) v(xbias.su) v(ndes)
run
let ib = i(Vmeterb)

* FINAL VALUES, LAST 20 US
let tend = time[length(time)-1]
let twindow = tend - 20u
meas tran ifinal avg ib from=$&twindow to=$&tend
meas tran vsu avg v(xbias.su) from=$&twindow to=$&tend
meas tran vdfinal avg v(vdd) from=$&twindow to=$&tend
meas tran vofinal avg v(vout) from=$&twindow to=$&tend
meas tran vifinal avg v(vin) from=$&twindow to=$&tend
let ides = v(ndes)[0]

* LAST EXIT FROM THE 5% BAND
let dev = abs(ib - ifinal)
let lim = 0.05*abs(ifinal)
let tfrom = 0
let tto = tend
.include meas/lastexit.inc
let tus = tlast*1e6

* WORKING BIAS
* No figure unless the final current is within 30% of the design value, the injector is off (su
* under 10% of vdd, so XMSU's Vgs is below -0.3 V) and vout is within 10 mV of 2 vin.
let ratio = ifinal/ides
let sushare = vsu/vdfinal
let verr = abs(vofinal - 2*vifinal)
if abs(ratio - 1) <= 0.3
  if sushare < 0.1
    if verr < 0.010
      echo "start_us = $&tus"
    else
      echo "start_us = no_value (vout $&vofinal V, not within 10 mV of 2 vin)"
    end
  else
    echo "start_us = no_value (the start-up signal su is at $&vsu V: the injector is still on)"
  end
else
  echo "start_us = no_value (bias current $&ifinal A, $&ratio of the design value)"
end
let ibua = ifinal*1e6
echo "ibias_ua = $&ibua"
.endc
.end
