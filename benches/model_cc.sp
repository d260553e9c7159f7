* bhima-buffer model bench: the Miller capacitors at the corner
.param vdd=1.8 fast=1 wa=21.28 la=34.85 wc=21.28 lc=34.85 wb=35 lb=35
Va a 0 dc 0 ac 1
XCCA a 0 sky130_fd_pr__cap_mim_m3_1 w={wa} l={la}
Vc c 0 dc 0 ac 1
XCCC c 0 sky130_fd_pr__cap_mim_m3_1 w={wc} l={lc}
Vb b 0 dc 0 ac 1
XCCB b 0 sky130_fd_pr__cap_mim_m3_1 w={wb} l={lb}

.control
set num_threads=1
ac lin 1 1meg 1meg
let cca = 1e12*abs(i(Va))/(2*pi*1e6)
let ccc = 1e12*abs(i(Vc))/(2*pi*1e6)
let ccb = 1e12*abs(i(Vb))/(2*pi*1e6)
echo "cca_pf = $&cca"
echo "ccc_pf = $&ccc"
echo "ccb_pf = $&ccb"
.endc
.end
