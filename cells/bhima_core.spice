.subckt bhima_core vdd vss inp inn vout pbias fm fm_b g4 g4_b c c_b
X1 vdd vss inp inn pbias o1 c c_b bhima_input_stage
X2 vdd vss o1 vout pbias fm fm_b g4 g4_b bhima_second_stage
.ends bhima_core
