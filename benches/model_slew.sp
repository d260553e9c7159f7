* bhima-buffer model bench: slew of a 0.8 V output swing into 2 pF
.param vdd=1.8 fast=1
.param tstep=1u thold={fast ? 2u : 12u} tmax={fast ? 2n : 10n}
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}
Vfast fsrc 0 {fast*vdd}
Rfast fsrc fast 1k
Vin vs 0 PWL(0 0.2 {tstep} 0.2 {tstep+5n} 0.6 {tstep+thold} 0.6 {tstep+thold+5n} 0.2)
Rs vs vin 10k
XBUF vdd 0 vin vout fast 0 0 bhima_buffer   $ gain4 low: gain 2; chop low: state 0
* SAR sampling capacitor, 2 pF: cap_mim_m3_1 31.5 x 31.5 um
XCL vout 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
.tran {tmax} {tstep + 2*thold} 0 {tmax}
.save v(vs) v(vout)
.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata slew.dat v(vs) v(vout)
.endc
.end
