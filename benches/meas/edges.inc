* Measurement (included in a deck's .control block, after a transient): edges of a logic signal.
* In:  vector sig (on the transient's time axis), real lim (the level), real tfrom (edges before
*      it are not counted).
* Out: rises and falls, how many times sig crosses lim upward and downward after tfrom.
let ed_last = length(time) - 1
let ed_high = sig gt lim
let ed_after = time ge tfrom
let ed_now = ed_high[0,ed_last-1]
let ed_next = ed_high[1,ed_last]
let ed_in = ed_after[0,ed_last-1]
let rises = floor(mean(ed_in*(1 - ed_now)*ed_next)*ed_last + 0.5)
let falls = floor(mean(ed_in*ed_now*(1 - ed_next))*ed_last + 0.5)
