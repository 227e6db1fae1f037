* ----------------------------------------------------------------------------
* pseudores.spice   two-device subthreshold feedback resistor
* ----------------------------------------------------------------------------
.subckt pseudores A B VTUNE VSS

* series stack
* The middle diffusion is shared and uncontacted, and the A side is the
* smallest contacted diffusion, so the junction leakage the stack must
* carry at 70 C stays small (about 0.07 pA on A).
XM1 A   VTUNE MID VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.11 pd=2.58 ps=0.21
XM2 MID VTUNE B   VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.11 as=0.29 pd=0.21 ps=2.58
.ends pseudores
