* ----------------------------------------------------------------------------
* bias.spice   VBP and VBN lines from the IBIAS reference
* ----------------------------------------------------------------------------
.subckt bias VDD VSS IBIAS VBP VBN

* IBIAS diode
* 1 uA in 4/4 sits in moderate inversion; every VBP mirror uses L = 4
XMPD IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* VBP filter
* Carries no DC, so VBP equals the diode voltage. The 62 kOhm and 0.8 pF
* put the pole near 3 MHz, so the line follows VDD through fast supply steps
* but nothing in band is filtered.
XRF IBIAS VBP VSS sky130_fd_pr__res_high_po w=0.69 l=130
XCF VBP VDD sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* VBN line, 1 uA into an nfet diode
XMPN VBN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMND VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bias
