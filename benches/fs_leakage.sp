* selkie-probe channel: leakage of the open reset into the summing node
* ----------------------------------------------------------------------------
* fs_leakage.sp    open reset switch as drawn, its p-well on VREF
* ----------------------------------------------------------------------------
.param vdd=1.8 vref=0.6

* The two fingers of the channel's reset, SUM on the shared diffusion, with
* the drawn sizes. VREF is 0.6 V at every corner. SUM sits at VREF or 1.5 mV
* off it (the OTA's offset at 3 sigma), and OUT anywhere in its range.
Vdd     vdd     0      {vdd}
Vvref   vref    0      {vref}
Vsum    sum     0      0.6
Vout    out     0      0.6
Vfs     fs      0      0
XRS1    out fs sum vref sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XRS2    sum fs out vref sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

.control
set num_threads=1

* current out of SUM into the switch, in fA, at each point
alter vout dc = 0.45
alter vsum dc = 0.6000
op
let out_low_fa = -1e15 * i(vsum)
echo "out_low_fa = $&out_low_fa"

alter vout dc = 0.6
alter vsum dc = 0.6000
op
let out_mid_fa = -1e15 * i(vsum)
echo "out_mid_fa = $&out_mid_fa"

alter vout dc = 0.95
alter vsum dc = 0.6000
op
let out_high_fa = -1e15 * i(vsum)
echo "out_high_fa = $&out_high_fa"

alter vout dc = 0.6
alter vsum dc = 0.6015
op
let offset_above_fa = -1e15 * i(vsum)
echo "offset_above_fa = $&offset_above_fa"

alter vout dc = 0.6
alter vsum dc = 0.5985
op
let offset_below_fa = -1e15 * i(vsum)
echo "offset_below_fa = $&offset_below_fa"

.endc
.end
