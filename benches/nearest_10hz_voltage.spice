* ----------------------------------------------------------------------------
* nearest_10hz_voltage.spice   sets vtune_set to the voltage nearest 10 Hz
* ----------------------------------------------------------------------------
* Steps of 9 mV, under the tune generator's tap spacing, from 0.45 V up.
* Voltages whose output DC lies outside 0.45 to 0.85 V are skipped. The low
* cutoff is estimated from the gain at 10 Hz against 1 kHz as a first-order
* high-pass. Leaves best_vtune at -1 when no voltage is usable. The deck's
* source src carries ac 1 and fs is low at its operating point.

.control
let best_vtune = -1
let best_distance = 1e9
let k = 0
while k < 90
  let vset = 0.45 + k * 0.009
  alterparam vtune_set = $&vset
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
      let best_vtune = vset
    end
    if flc_estimate gt 10
      let k = 90
    end
    destroy
  end
  let k = k + 1
end
if best_vtune gt 0
  alterparam vtune_set = $&best_vtune
  reset
end
.endc
