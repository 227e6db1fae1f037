* ----------------------------------------------------------------------------
* pseudores.spice   two-device subthreshold feedback resistor
* ----------------------------------------------------------------------------
.subckt pseudores A B VTUNE VSS

* series stack
* The middle diffusion is shared and uncontacted, and the A side is the
* smallest contacted diffusion, so the junction leakage the stack must
* carry at 70 C stays small (about 0.07 pA on A).
XM1 A   VTUNE MID VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.105 pd=2.58 ps=1.21
XM2 MID VTUNE B   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.105 as=0.29 pd=1.21 ps=2.58
.ends pseudores
