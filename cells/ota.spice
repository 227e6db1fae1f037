* ----------------------------------------------------------------------------
* ota.spice   two-stage Miller OTA with follower output
* ----------------------------------------------------------------------------
.subckt ota VDD VSS INP INN OUT VBP VBN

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
* common source, 1 uA
* Half the mirror's W/L at the same length, so it is balanced at the
* mirror's gate voltage and the systematic offset stays small.
XMN2 second first2 VSS  VSS  sky130_fd_pr__nfet_01v8 w=2    l=16  ad=0.58 as=0.58 pd=4.58    ps=4.58
XMP3 second VBP    VDD  VDD  sky130_fd_pr__pfet_01v8 w=4    l=4   ad=1.16 as=1.16 pd=8.58    ps=8.58

* Miller compensation
* Cm of about 5.8 pF sets f_hc near 10 kHz with the loop's feedback factor
* of 1/110. Rz of about 90 kOhm sits below 1/gm2 (140 kOhm) and pushes the
* right-half-plane zero past 600 kHz.
XRZ  first2 zero   VSS       sky130_fd_pr__res_high_po w=0.69 l=200
XCM  zero   second           sky130_fd_pr__cap_mim_m3_1 w=54 l=54

* ----------------------------------------------------------------------------
* Output follower, 1 uA
* ----------------------------------------------------------------------------
XMF  VDD    second OUT  OUT  sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMS  OUT    VBN    VSS  VSS  sky130_fd_pr__nfet_01v8     w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ota
