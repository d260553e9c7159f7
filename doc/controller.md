# Mode controller (bhima_ctrl)

bhima_ctrl drives the buffer's mode pin `fast` and tells the SAR, through `ready`, when vout may
be sampled. It runs on the SAR's clock (10 MHz). We keep `ready` low whenever `fast` may move and
for a wait after each change, so the SAR never keeps a sample taken across a mode change.

| Port | Direction | Function |
|---|---|---|
| clk | in | SAR clock, 10 MHz |
| rst_n | in | reset, asserted low asynchronously, released through a two-stage synchroniser |
| fast_req | in | asynchronous level, 1 asks for fast mode, through a two-stage synchroniser |
| fast | out | mode pin of bhima_buffer, 0 (low power) from reset |
| ready | out | vout valid for an acquisition |

| Parameter | Value | Meaning |
|---|---|---|
| RESET_WAIT | 2200 clocks | after the synchronised release of rst_n: start-up limit 200 us plus low-power settling 8 us, with margin |
| TO_FAST_WAIT | 20 clocks | after a change to fast mode, shorter than vout's recovery at some hot corners (see below) |
| TO_LP_WAIT | 75 clocks | after a change to low-power mode, 45% longer than the longest recovery, 5.16 us (ss_cold) |

The mode-change waits were set from the acquire bench, with the controller in d_cosim and all four
leaves extracted, over the five sign-off corners and the seven crossings (design notes, items 40
and 49). That bench reads vout's recovery to 0.4 mV against its mean from `ready` to the next
acquisition. After a change to fast mode, pbias relaxes slowly to its new value and vout follows
it. The mean still moves with this tail, so the bench's figure is shorter than the recovery to
vout's final value. Against the final value, the 20 clocks are shorter than vout's recovery to
within 0.4 mV at the hot corners at either gain when vout stands near 1.2 V, and at tt at gain 4.
At ff_hot they are only just short. This was found in a separate run of the whole macro extracted
as one, with the mode pin driven by a kit buffer cell and the final value read at the end of a
long stay after the change. A run of the extracted leaves at gain 2, with the acquire bench's
inverter on the mode pin, agreed at tt, ss_hot and ff_hot, and at ff_hot with vout at 0.4 V it
found the recovery inside the wait. Neither run is part of the sign-off. After a change to low
power the separate run agrees with the acquire bench, whose longest recovery, 5.16 us, comes from
`signoff run signoff/bhima.toml` of 2026-12-26 with the chopper.

The first sample kept after a change to fast mode still meets the whole-circuit row, because the
rest of the tail is small against the row by the end of the sample's 1 us acquisition. In the
acquire bench, whose SAR starts each acquisition at least 1.2 us after `ready` rises (its
conversion lead), the worst kept sample is 0.98 mV (ff_hot) against 4 mV at tt and 10 mV over the
corners. The goal of a wait 50% longer than the recovery is missed in both directions and stays
listed in signoff/pending.

## Operation

A level on fast_req that differs from `fast` reaches the sequencer two clocks after the first
synchroniser stage samples it. `ready` falls at the next clock edge, and `fast` changes one clock
later. `ready` rises exactly N clocks after `fast` changed, where N is the wait of the new mode.
After reset, `fast` is 0 and `ready` rises exactly RESET_WAIT clocks after the second clock edge
that follows the release of rst_n. Note that rst_n takes `fast` and `ready` low together, with no
clock between them. The acquisition in progress is then repeated, because `ready` fell during it.

No wait is ever cut short. A request seen at any clock of a running wait is applied when the wait
ends, with its own wait, before `ready` rises. This holds for a request that was withdrawn before
the wait ended: `fast` then goes to the requested mode and back, each change with its own wait.

The SAR starts an acquisition (1 us in fast mode, 8 us in low power) at a clock edge with `ready`
high, and keeps the sample only if `ready` stayed high through the whole acquisition. It repeats
any other.

## Short request pulses

| Pulse on fast_req | In simulation | In silicon |
|---|---|---|
| shorter than a clock, no rising edge of clk inside it | lost | lost |
| shorter than a clock, a rising edge inside it | applied | may be lost when the edge falls inside the first stage's setup or hold window |
| one to two clocks | applied | may be lost in the same way when only one edge falls inside it |
| two clocks or longer | applied | applied |

An applied pulse always gives two changes, to the requested mode and back.

## Verification

| Bench | Tool | Result |
|---|---|---|
| ctrl_bench | Verilator, with the buffer's real-number model at its typical parameters | failures = 0; 97 fast and 11 low-power samples kept, 53 repeated; worst kept error 0.49 mV against a tolerance of 4 mV |
| ctrl_reset | Icarus, on the RTL and on a yosys netlist of sky130_fd_sc_hd cells (96 cells, 981 um2) with the PDK's functional models | unknown_outputs = 0 on both |
| ctrl_flow | the stock OpenROAD flow on sky130hd | route_violations = 0; setup slack 77.620 ns (slow), 78.998 ns (fast); hold slack 0.910 ns (slow), 0.123 ns (fast) |

ctrl_bench checks every clock against these rules: `ready` low in the clock before `fast`
changes, `fast` changing exactly one clock after `ready` falls or exactly at the end of a wait,
each wait's exact length with the values read from the controller's parameters, `ready` falling
at the first clock whose synchronised request differs from `fast`, and a request seen during a
wait applied at its end. Its cases cover requests early and late in acquisitions, requests during
the reset wait and during mode-change waits in both directions, the pulses of the table above in
both directions, and rst_n asserted in a fast acquisition, in a mode-change wait, in the clock
between the drop of `ready` and the change of `fast`, and for 30 ns. Sixty requests and pulses at
random phases follow. A kept sample must lie within 4 mV of 2 vin, the typical function row's
limit, with input steps of at most 0.2 V. A case that cannot finish ends the run with a non-zero
exit.

The planted fault (every mode-change wait one clock short) gives 153 failures in ctrl_bench.

## Flow

flow/ctrl_flow.sh runs the stock flow with CORNERS = slow fast (sky130_fd_sc_hd ss_100C_1v60 and
ff_n40C_1v95, which bracket the product's supply and temperature range), a 100 ns clock with
0.25 ns of uncertainty, a 5% derate on every delay, a hold margin of 0.1 ns for repair and 40%
core utilisation. Slack is then taken from the routed database with the flow's extracted
parasitics, at each corner. Both inputs are asynchronous and enter through synchronisers, so no
path from them is timed. Both outputs are given 20 ns of the next clock period.

The routed block holds 125 cells (1320 um2) and 30 taps on a die of 55.1 x 55.1 um. The flow
takes about 100 s on two cores and 125 s on one.
