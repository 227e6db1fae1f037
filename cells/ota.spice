* ----------------------------------------------------------------------------
* ota.spice   two-stage Miller OTA with follower output
* ----------------------------------------------------------------------------
.subckt ota VDD VSS INP INN OUT VBP VBN RST RSTB

* ----------------------------------------------------------------------------
* First stage
* ----------------------------------------------------------------------------
* tail, 4 uA from VBP
XMT  tail   VBP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=20   l=4   ad=5.8  as=5.8  pd=40.58   ps=40.58

* input pair, 45 uS each
* Wide and short so that the tail keeps about 0.2 V at ss, 1.62 V, 0 C,
* with 500 um2 of gate each for flicker noise. The wells sit on the tail,
* which takes the body effect out of |Vgs|.
XMP1 first1 INN    tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=290  as=290  pd=2000.58 ps=2000.58
XMP2 first2 INP    tail tail sky130_fd_pr__pfet_01v8 w=1000 l=0.5 ad=290  as=290  pd=2000.58 ps=2000.58

* mirror load
* Long, because nfet flicker noise falls only with length.
XMM1 first1 first1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=16  ad=1.16 as=1.16 pd=8.58    ps=8.58
XMM2 first2 first1 VSS  VSS  sky130_fd_pr__nfet_01v8 w=4    l=16  ad=1.16 as=1.16 pd=8.58    ps=8.58

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* common source, 2 uA
* Two copies of half the mirror's W/L at the same length, so the stage is
* balanced at the mirror's gate voltage and the systematic offset stays
* small. At 1 uA its 1/gm exceeded Rz, and the reset loop, at unity
* feedback, had no phase margin left.
XMN2A second first2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=16  ad=0.58 as=0.58 pd=4.58    ps=4.58
XMN2B second first2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=16  ad=0.58 as=0.58 pd=4.58    ps=4.58
XMP3A second VBP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16 as=1.16 pd=8.58    ps=8.58
XMP3B second VBP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16 as=1.16 pd=8.58    ps=8.58

* Miller compensation
* Cm of about 5.8 pF sets f_hc near 10 kHz with the loop's feedback factor
* of 1/110. Rz of about 90 kOhm sits above 1/gm2 (about 70 kOhm) and pushes
* the right-half-plane zero into the left half-plane.
XRZ  first2 zero   VSS       sky130_fd_pr__res_high_po w=0.69 l=200
XCM  zero   second           sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* reset compensation
* The second MIM stacks over Cm and shares its met4 plate. Its top plate
* floats while the reset is open, which leaves the zero node almost
* unloaded.
XCM2 cmr    zero             sky130_fd_pr__cap_mim_m3_2 w=54 l=54
XSCN cmr    RST    second VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSCP cmr    RSTB   second VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Output follower, 1 uA
* ----------------------------------------------------------------------------
* The follower sits in its own p-well in a deep n-well with its body on
* OUT, so it has no body effect and its gate-source drop does not move with
* the output level.
XMF  VDD    second OUT  OUT  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS  OUT    VBN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset boost, about 20 uA
* With the reset closed OUT drives Cin, and the follower's pole at 1 uA
* sits inside the reset loop. The boost gate is sampled from VBN and then
* drained through three long devices on VBN, so the sink fades over about
* 10 us after release, while the reset is already open. The follower's
* drop falls with it and lifts OUT by about 170 mV for some tens of
* microseconds.
XMSB OUT    boost  VSS  VSS  sky130_fd_pr__nfet_01v8     w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XBON boost  RST    VBN  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XBOF boost  RSTB   drain VSS sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XBD1 drain  VBN    drain2 VSS sky130_fd_pr__nfet_01v8    w=0.42 l=8 ad=0.12 as=0.12 pd=1.41 ps=1.41
XBD2 drain2 VBN    drain3 VSS sky130_fd_pr__nfet_01v8    w=0.42 l=8 ad=0.12 as=0.12 pd=1.41 ps=1.41
XBD3 drain3 VBN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=0.42 l=8 ad=0.12 as=0.12 pd=1.41 ps=1.41
.ends ota
