* The leaves are supplied by signoff, or included by a deck; this file includes none of them.
.subckt bhima_buffer vdd vss vin vout fast gain4 chop
XMODE vdd vss fast fm fm_b bhima_mode
XGAIN vdd vss gain4 g4 g4_b bhima_mode
XCHOP vdd vss chop c c_b bhima_mode
XBIAS vdd vss fm fm_b pbias bhima_bias
XCORE vdd vss vin inn vout pbias fm fm_b g4 g4_b c c_b bhima_core
XDIV  vout inn vss g4 g4_b bhima_divider
.ends bhima_buffer
