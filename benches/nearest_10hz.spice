* ----------------------------------------------------------------------------
* nearest_10hz.spice   sets code to the tune code nearest 10 Hz
* ----------------------------------------------------------------------------
* Codes whose output DC lies outside 0.45 to 0.85 V are skipped. The low
* cutoff of each code is estimated from the gain at 10 Hz against 1 kHz as a
* first-order high-pass, which needs no measure that could fail. Leaves
* best_code at -1 when no code is usable.

.control
let best_code = -1
let best_distance = 1e9
let k = 0
while k < 32
  alterparam code = $&k
  reset
  op
  let vout_dc = v(out)
  if (vout_dc ge 0.45) and (vout_dc le 0.85)
    ac dec 1 10 1k
    let ratio = mag(v(out)[0]) / mag(v(out)[2])
    let flc_estimate = 10 * sqrt(abs(1 / (ratio * ratio) - 1))
    let distance = abs(ln(flc_estimate / 10))
    if distance lt best_distance
      let best_distance = distance
      let best_code = k
    end
    destroy
  end
  let k = k + 1
end
if best_code ge 0
  alterparam code = $&best_code
  reset
end
.endc
