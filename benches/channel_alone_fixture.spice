* ----------------------------------------------------------------------------
* channel_alone_fixture.spice   drawn channel with bias from kit devices
* ----------------------------------------------------------------------------
* The deck sets vdd, vref and vtune_set, and drives src and fs.

* supplies and bias
* With powerup = 1 they rise from zero over tramp from the transient's
* start; the operating point then has them all at zero.
.param powerup=0 tramp=20u
Vdd     vdd     0      pwl(0 {vdd*(1-powerup)} {tramp} {vdd})
Vvref   vrefs   0      pwl(0 {vref*(1-powerup)} {tramp} {vref})
Rvref   vrefs   vref   100
Ibias   ibias   0      pwl(0 {1u*(1-powerup)} {tramp} 1u)
Ribias  ibias   0      100meg

* VBP and VBN lines, sized as in the bias cell
XMPD    ibias   ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN    vbn     ibias  vdd    vdd  sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND    vbn     vbn    0      0    sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Rvbp    ibias   vbp    1

* tune voltage
* The tune generator's output is its replica diode, about 1 MOhm at tt, and
* its taps lie 9.68 mV apart.
Vtune   vtunes  0      {vtune_set}
Rtune   vtunes  vtune  1meg

* device under test, with its well junctions
.include cells/channel_wells.spice
Xch     vdd 0 in out vref vtune vbp vbn fs channel
Xwells  vdd 0 out vref channel_wells

* switched-on mux input into the bus
XMN     bus     vdd    out    0    sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMP     bus     0      out    vdd  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cbus    bus     0      0.2p
