* ----------------------------------------------------------------------------
* channel_wells.spice   well junctions of one channel
* ----------------------------------------------------------------------------
* Magic extracts no well junction, and LVS refuses any device that the layout
* lacks, so the junctions of the channel's two isolated p-wells stay out of
* the channel cell. Each deck places one channel_wells beside each channel.

* ----------------------------------------------------------------------------
* Junction models
* ----------------------------------------------------------------------------
* The kit's pw2dn and ps2dn constants per m2 and per m, with area and
* perimeter in m2 and m on each instance. The kit's own pw2dn carries a series
* resistance of 900e-12 Ohm um2, about 40 pOhm at the follower's p-well, and
* from OUT to VDD it let ngspice report OUT at 1.93 V, above VDD, as a
* converged operating point. Series resistance, breakdown and high injection
* are left out: the junctions see at most 1.98 V of reverse bias and a few pA.

* p-well to deep n-well, from sky130_fd_pr__model__parasitic__diode_pw2dn
.model channel_pwell_dnwell d
+ js    = 1.4693e-5                        tnom  = 30
+ jsw   = 7.41e-12                         n     = 1.0791
+ cj    = {sw_pw_dnw_cj}                   eg    = 1.17
+ mj    = 0.33982                          xti   = 3.0
+ pb    = 0.58758                          tlevc = 1
+ cjsw  = {3.743e-10*sw_func_pw_dnw_cj}    cta   = 0.0016157
+ mjsw  = 0.23357                          ctp   = 0.0008
+ php   = 0.5348                           tpb   = 0.0025003
+ gap1  = 4.73e-4                          tphp  = 0.001675
+ gap2  = 1110

* deep n-well to substrate, from sky130_fd_pr__model__parasitic__diode_ps2dn
.model channel_dnwell_substrate d
+ js    = 6.1049e-5                        tnom  = 30
+ jsw   = 8.1115e-10                       n     = 1.0791
+ cj    = {sw_dnw_sub_cj}                  eg    = 1.17
+ mj    = 0.49                             xti   = 1.0
+ pb    = 0.5348                           tlevc = 1
+ cjsw  = {8.1664e-10*sw_func_dnw_sub_cj}  cta   = 0.0016157
+ mjsw  = 0.20024                          ctp   = 0.0008
+ php   = 0.5348                           tpb   = 0.0025003
+ gap1  = 4.73e-4                          tphp  = 0.001675
+ gap2  = 1110

* ----------------------------------------------------------------------------
* Junctions
* ----------------------------------------------------------------------------
* Sizes from the GDS, where each p-well is the hole in its deep n-well's
* n-well ring: the follower's p-well 4.1 by 5.95 um in a deep n-well 1.6 um
* larger on every side, the switch's 3.4 by 3.58 um in one 1.1 um larger.
.subckt channel_wells VDD VSS OUT VREF
+ follower_pwell_area   = 24.395e-12    follower_pwell_perimeter   = 20.10e-6
+ follower_dnwell_area  = 66.795e-12    follower_dnwell_perimeter  = 32.90e-6
+ switch_pwell_area     = 12.172e-12    switch_pwell_perimeter     = 13.96e-6
+ switch_dnwell_area    = 32.368e-12    switch_dnwell_perimeter    = 22.76e-6

* follower, p-well on OUT
DFP  OUT  VDD  channel_pwell_dnwell      area={follower_pwell_area}  pj={follower_pwell_perimeter}
DFD  VSS  VDD  channel_dnwell_substrate  area={follower_dnwell_area} pj={follower_dnwell_perimeter}

* reset switch, p-well on VREF
DSP  VREF VDD  channel_pwell_dnwell      area={switch_pwell_area}    pj={switch_pwell_perimeter}
DSD  VSS  VDD  channel_dnwell_substrate  area={switch_dnwell_area}   pj={switch_dnwell_perimeter}
.ends channel_wells
