* Measurement (included in a deck's .control block, after an AC run): C_fb against Cf from the
* feedback factor. The divider R1 (vout-fb) with Cf across it and R2 (fb-ground) with C_fb gives
*   beta = v(fb)/v(vout) = (1/R1 + s Cf)/(1/R1 + 1/R2 + s (Cf + C_fb)),
* which moves from its DC value to Cf/(Cf + C_fb) above its zero and pole. The drawn divider is
* distributed (its units' capacitance to the substrate), so beta turns back above ~20 MHz and has
* no clean plateau: the ratio is read at the extreme of real(beta) over the band,
* cfb_cf = 1/beta_hf - 1, an estimate of the lumped C_fb/Cf. A flat beta (Cf/R2 = C_fb/R1) has no
* corner to fit, which rules out a fit of both time constants.
* In:  vectors vfb, vvout (complex, on the AC run's frequency axis); reals fit_from, fit_to (Hz).
* Out: beta_dc (real(beta) at the run's first point), beta_hf (the value of real(beta) in the band
*      furthest from beta_dc), npts, cfb_cf, and the line "cfb_cf = <value>"; no value unless the
*      band held at least 5 points and beta_hf lies in 0..1.
let bf_beta = real(vfb/vvout)
let bf_f = real(frequency)
let bf_in = (bf_f ge fit_from) and (bf_f le fit_to)
let npts = mean(bf_in)*length(bf_in)
let beta_dc = bf_beta[0]
let beta_hf = 0
let cfb_cf = 0
let fitok = 0
if npts >= 5
  let bf_hi = vecmax(bf_in*bf_beta)
  let bf_lo = vecmin(bf_in*bf_beta + (1 - bf_in)*1e3)
  let beta_hf = bf_lo
  if bf_hi - beta_dc > beta_dc - bf_lo
    let beta_hf = bf_hi
  end
  if beta_hf > 0
    if beta_hf < 1
      let cfb_cf = 1/beta_hf - 1
      let fitok = 1
    end
  end
end
if fitok > 0
  echo "cfb_cf = $&cfb_cf"
else
  echo "cfb_cf = no_value (no reading of the feedback factor in its band)"
end
