* selkie-probe drawn channel: response at the tune voltage nearest 10 Hz
* ----------------------------------------------------------------------------
* channel_ac.sp    drawn channel alone, bias made from kit devices
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6
.param vtune_set=0.5

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd     vdd     0      {vdd}
Vvref   vrefs   0      {vref}
Rvref   vrefs   vref   100
Ibias   ibias   0      1u
Ribias  ibias   0      100meg

* VBP and VBN lines, sized as in the bias cell
XMPD    ibias   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN    vbn     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND    vbn     vbn    0      0    sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rvbp    ibias   vbp    1

* tune voltage
* The tune generator's output is its replica diode, about 1 MOhm at tt, and
* its taps lie 9.68 mV apart, so the search never steps farther than that.
Vtune   vtunes  0      {vtune_set}
Rtune   vtunes  vtune  1meg

* ----------------------------------------------------------------------------
* Electrode, channel and its next stage
* ----------------------------------------------------------------------------
Vsrc    src     0      dc 0 ac 1
.include benches/electrode_fixture.spice
.include cells/channel_wells.spice

Vfs     fs      0      0
Xch     vdd 0 in out vref vtune vbp vbn fs channel
Xwells  vdd 0 out vref channel_wells

* switched-on mux input into the bus
XMN     bus     vdd    out    0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP     bus     0      out    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbus    bus     0      0.2p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* search upward for the first voltage past 10 Hz
* The cutoff is estimated from the gain at 10 Hz against 1 kHz as a
* first-order high-pass. Voltages whose output DC lies outside 0.45 to
* 0.85 V are passed over.
let vtune_start = 0.45
let vtune_step = 0.009
let steps = 90
let best = -1
let best_distance = 1e9
let k = 0
while k < steps
  let vset = vtune_start + k * vtune_step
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
      let best = vset
    end
    if flc_estimate gt 10
      let k = steps
    end
    destroy
  end
  let k = k + 1
end
if best gt 0
  alterparam vtune_set = $&best
  reset
end
set op_check_nodes = ( out xch.xota.second )
.endc

* operating point check at the chosen voltage
.include benches/op_check.spice

.control
* full response at the chosen voltage
if best gt 0
  op
  echo "vtune vout" > dc.data
  echo "$&v(vtune) $&v(out)" >> dc.data
  ac dec 20 0.1 1meg
  wrdata ac.data v(out)
end
.endc
.end
