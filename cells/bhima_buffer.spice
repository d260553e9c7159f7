* The leaves are supplied by signoff, or included by a deck; this file includes none of them.
.subckt bhima_buffer vdd vss vin vout fast
XMODE vdd vss fast fm fm_b bhima_mode
XBIAS vdd vss fm fm_b pbias bhima_bias
XCORE vdd vss vin fb vout pbias fm fm_b bhima_core
XDIV  vout fb vss bhima_divider
.ends bhima_buffer
