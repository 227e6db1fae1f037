* ----------------------------------------------------------------------------
* outbuf.spice   two-stage amplifier that drives the output lead
* ----------------------------------------------------------------------------
* The unity-gain tie from OUT to INN is made at the instance, so the loop
* bench can open it outside the drawn cell.
.subckt outbuf VDD VSS INP INN OUT VBP VBN

* tail, 3 uA
* Mirror units repeat the bias diode exactly, because the kit's width bins
* put a wider device about 17% low.
XMT1   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMT2   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XMT3   tail  VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* input pair
* Wide and short for weak inversion, so that the tail keeps 0.28 V at 0.85 V
* in at slow_cold. Bodies on the tail in their own well.
XM1    mid   INN   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58
XM2    first INP   tail  tail  sky130_fd_pr__pfet_01v8_lvt w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58

* mirror load
* Low-threshold devices set the first-stage output near 0.4 V, which leaves
* the pair 0.23 V across it at 0.45 V in at fast_hot.
XM3    mid   mid   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM4    first mid   VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* second stage driver
* Eight units of the mirror device at eight times its current, so its gate
* sits at the mirror voltage.
XM5    OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM6    OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM7    OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM8    OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM9    OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM10   OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM11   OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58
XM12   OUT   first VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=8    l=1    ad=2.32  as=2.32  pd=16.58 ps=16.58

* second stage load, 12 uA
* Must exceed the tail current times (1 + Clead/Cc) plus the lead's 1 MOhm
* draw, or a rising step outruns the Miller slew and overshoots by 10%.
XML1   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML2   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML3   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML4   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML5   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML6   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML7   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML8   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML9   OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML10  OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML11  OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58
XML12  OUT   VBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=4    l=4    ad=1.16  as=1.16  pd=8.58  ps=8.58

* compensation
* About 4.7 pF for 0.85 MHz of unity-gain bandwidth. 48 um rather than 45 um
* keeps the slew rule of the load above at the low-MIM corner (3 uA times
* 1 + 10 pF / 4.1 pF, plus 1 uA into the lead, is 11.3 uA). The 10 kOhm
* nulling resistor puts the zero above the bandwidth. The bottom plate (c1)
* goes to OUT, which the stage drives hard.
XRZ    first zero  VSS         sky130_fd_pr__res_high_po   w=0.69 l=20
XCC    zero  OUT               sky130_fd_pr__cap_mim_m3_1  w=48   l=48

.ends outbuf
