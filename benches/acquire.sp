* bhima-buffer into a SAR sampling network under bhima_ctrl
.param vdd=1.8
.include ../cells/bhima_buffer.spice
Vdd vdd 0 {vdd}

* SAR CLOCK (10 MHZ) AND POWER-ON RESET
* The reset is released between clock edges.
Vclk clk_s 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)
Rclk clk_s clk 200
Cclk clk 0 20f
Vrst rst_s 0 PWL(0 0 330n 0 331n {vdd})
Rrst rst_s rst_n 200
Crst rst_n 0 5f

* BHIMA_CTRL AND THE SAR SEQUENCER
* Built by make cosim from benches/acquire_sar.sv.
* Vectors are listed most significant bit first.
aclock [clk rst_n] [clk_d rst_d] receiver
.model receiver adc_bridge(in_low=0.9 in_high=0.9)
asar [clk_d rst_d] [fast_n_d ready_d valid_d phs_d phsb_d phr_d sel3_d sel2_d sel1_d sel0_d
+ selb3_d selb2_d selb1_d selb0_d] null sar
.model sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/acquire_sar.vvp"]
adrive [fast_n_d phs_d phsb_d phr_d sel3_d sel2_d sel1_d sel0_d selb3_d selb2_d selb1_d selb0_d]
+ [fast_n_s phs_s phsb_s phr_s sel3_s sel2_s sel1_s sel0_s selb3_s selb2_s selb1_s selb0_s] driver
amonitor [ready_d valid_d] [ready valid] driver
.model driver dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* MODE PIN
* The controller's output inverter is the kit's sky130_fd_sc_hd__inv_1, written out as its two
* transistors, so that the deck holds no cell that has no layout. The sequencer puts fast out
* inverted, so the pin follows the controller's fast.
Rfast_n fast_n_s fast_n 200
XINVN fast fast_n 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82
XINVP fast fast_n vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.26 as=0.26 pd=2.52 ps=2.52

* SENSOR CHANNELS AND INPUT MULTIPLEXER
* Each channel has 10 kOhm of source resistance and a kit transmission gate.
Vs0 vs0 0 0.2
Vs1 vs1 0 0.3
Vs2 vs2 0 0.45
Vs3 vs3 0 0.6
Rs0 vs0 vc0 10k
Rs1 vs1 vc1 10k
Rs2 vs2 vc2 10k
Rs3 vs3 vc3 10k
Rsel0 sel0_s sel0 200
Rsel1 sel1_s sel1 200
Rsel2 sel2_s sel2 200
Rsel3 sel3_s sel3 200
Rselb0 selb0_s selb0 200
Rselb1 selb1_s selb1 200
Rselb2 selb2_s selb2 200
Rselb3 selb3_s selb3 200
XMN0 vc0 sel0 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP0 vc0 selb0 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1 vc1 sel1 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP1 vc1 selb1 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN2 vc2 sel2 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP2 vc2 selb2 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN3 vc3 sel3 vin 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP3 vc3 selb3 vin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

XBUF vdd 0 vin vout fast 0 0 bhima_buffer   $ gain4 low: gain 2; chop low: state 0

* SAR SAMPLING NETWORK
* sample switch: transmission gate (kit nfet w=4, pfet w=8, l=0.15; ~0.4 kOhm)
Rphs phs_s phs 200
Rphsb phsb_s phsb 200
XSN vout phs csamp 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSP vout phsb csamp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* sampling capacitor 2 pF: cap_mim_m3_1 31.5 x 31.5 um, bottom plate to ground
XCS csamp 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
* reset switch to the SAR's 0.8 V reference
Rphr phr_s phr 200
XRN csamp phr vref 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vref vref 0 0.8

* KLU, as in the DC benches. With the sparse solver, the tt run inside a full sign-off counted 18
* acquisitions instead of 19 (the SAR's sequence itself differed), while the same deck run alone
* gave 19; with KLU all five corners gave 19 side by side.
.options klu
.tran 10n 430u 0 10n
.control
set num_threads=1
save v(vdd) v(vout) v(csamp) v(fast) v(phs) v(ready) v(valid) v(sel0) v(sel1) v(sel2) v(sel3)
+ v(vs0) v(vs1) v(vs2) v(vs3)
run

* ACQUISITIONS
* Each is read just before its sample switch opens, and kept if valid is high after it.
* The program in acquire_sar.sv gives 19 acquisitions after reset, 3 of them repeated. By the 90%
* point of phs's fall the gate has already coupled up to 0.5 mV into csamp, so the sample is read
* ahead of it, where csamp is flat.
let half = 0.5*v(vdd)[0]
let opening = 0.9*v(vdd)[0]
let sig = v(phs)
let lim = opening
let tfrom = 1u
.include meas/edges.inc
let nacq = falls
let kept = 0
let repeated = 0
set samples = ( )
if nacq = 19
  let acquisition = 1
  while acquisition <= nacq
    meas tran topen when v(phs)=$&opening fall=$&acquisition td=1u
    let tsample = topen - 1n
    let tread = topen + 50n
    meas tran validk find v(valid) at=$&tread
    if validk > half
      set samples = ( $samples $&tsample )
      let kept = kept + 1
    else
      let repeated = repeated + 1
    end
    let acquisition = acquisition + 1
  end
end
let smp = v(csamp)
let want = 2*(v(vs0)*(v(sel0) gt half) + v(vs1)*(v(sel1) gt half) + v(vs2)*(v(sel2) gt half) + v(vs3)*(v(sel3) gt half))
let errmax = 0
let nsamp = 0
if kept > 0
  .include meas/samperr.inc
end

* MODE CHANGES
* Three to fast (after the reset wait, early, late) and two to low power (early, late).
* Each is measured from the pin's edge until the next acquisition closes its switch; vout's settled
* value is its mean from ready to that acquisition, which samples the same channel as before the change.
let sig = v(fast)
let lim = half
.include meas/edges.inc
let nfast = rises
let nlp = falls
let band = 0.4m
let peak_to_fast = 0
let peak_to_lp = 0
let recovery_to_fast = 0
let recovery_to_lp = 0
let vset_fast_worst = 0.4
let vset_lp_worst = 1.2
if nfast = 3
  if nlp = 2
    let change = 1
    while change <= 5
      if change <= 3
        meas tran tchange when v(fast)=$&half rise=$&change td=1u
      else
        let edge = change - 3
        meas tran tchange when v(fast)=$&half fall=$&edge td=1u
      end
      meas tran tready when v(ready)=$&half rise=1 td=$&tchange
      meas tran tclose when v(phs)=$&half rise=1 td=$&tready
      let sig = v(vout)
      let t0 = tchange
      let tset0 = tready
      let twin = tclose - 20n
      .include meas/recovery.inc
      let peakmv = 1000*peak
      let recus = 1e6*rec
      let atus = 1e6*tchange
      let waitus = 1e6*(tready - tchange)
      if change <= 3
        echo "change $&change to fast at $&atus us: peak $&peakmv mV, recovery $&recus us, ready after $&waitus us, vout $&vset V"
        if peak > peak_to_fast
          let peak_to_fast = peak
        end
        if rec > recovery_to_fast
          let recovery_to_fast = rec
        end
        if abs(vset - 0.4) > abs(vset_fast_worst - 0.4)
          let vset_fast_worst = vset
        end
      else
        echo "change $&change to low power at $&atus us: peak $&peakmv mV, recovery $&recus us, ready after $&waitus us, vout $&vset V"
        if peak > peak_to_lp
          let peak_to_lp = peak
        end
        if rec > recovery_to_lp
          let recovery_to_lp = rec
        end
        if abs(vset - 1.2) > abs(vset_lp_worst - 1.2)
          let vset_lp_worst = vset
        end
      end
      let change = change + 1
    end
  end
end
let peak_to_fast_mv = 1000*peak_to_fast
let peak_to_lp_mv = 1000*peak_to_lp
let recovery_to_fast_us = 1e6*recovery_to_fast
let recovery_to_lp_us = 1e6*recovery_to_lp
let peakmv = peak_to_fast_mv
if peak_to_lp_mv > peakmv
  let peakmv = peak_to_lp_mv
end
let recus = recovery_to_fast_us
if recovery_to_lp_us > recus
  let recus = recovery_to_lp_us
end

* WORKING CIRCUIT
* No figure unless every acquisition and mode change is seen, with vout near 0.4 V before each
* change to fast and near 1.2 V before each change to low power.
if nacq = 19
  if kept = 16
    if nfast = 3
      if nlp = 2
        if abs(vset_fast_worst - 0.4) < 0.02
          if abs(vset_lp_worst - 1.2) < 0.02
            echo "err_mv = $&errmax"
            echo "kept = $&kept"
            echo "repeated = $&repeated"
            echo "peak_mv = $&peakmv"
            echo "recovery_us = $&recus"
            echo "peak_to_fast_mv = $&peak_to_fast_mv"
            echo "recovery_to_fast_us = $&recovery_to_fast_us"
            echo "peak_to_lp_mv = $&peak_to_lp_mv"
            echo "recovery_to_lp_us = $&recovery_to_lp_us"
          else
            echo "err_mv = no_value (vout $&vset_lp_worst V, not near 1.2 V, at a change to low power)"
          end
        else
          echo "err_mv = no_value (vout $&vset_fast_worst V, not near 0.4 V, at a change to fast)"
        end
      else
        echo "err_mv = no_value ($&nlp changes to low power, not 2)"
      end
    else
      echo "err_mv = no_value ($&nfast changes to fast, not 3)"
    end
  else
    echo "err_mv = no_value ($&kept samples kept and $&repeated repeated, not 16 and 3)"
  end
else
  echo "err_mv = no_value ($&nacq acquisitions, not 19)"
end
.endc
.end
