* ----------------------------------------------------------------------------
* channel.spice   one recording channel, 40 dB band-pass
* ----------------------------------------------------------------------------
.include cells/ota.spice
.include cells/pseudores.spice

.subckt channel VDD VSS IN OUT VREF VTUNE VBP VBN FS

* input capacitor
XCIN SUM IN channel_cin

* feedback
* Top plate on the summing node, as in the input array.
XCF   SUM OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRF   SUM OUT VTUNE VSS pseudores

* reset
* Two fingers with SUM on their shared middle diffusion. Their p-well is
* isolated in a deep n-well on VDD and tied to VREF, so the junction at SUM
* sits within the OTA's offset of zero bias and adds almost no leakage to
* the stack's budget. With its body on VSS the same switch adds about
* 12 Hz to the cutoff at fast_hot (Design review, section 3, P13).
XRS1  OUT FS SUM VREF sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.29 pd=4.58 ps=2.29
XRS2  SUM FS OUT VREF sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

* reset drive
XIFN  FSB FS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.41 ps=1.41
XIFP  FSB FS VDD VDD sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* amplifier
XOTA  VDD VSS VREF SUM OUT VBP VBN FS FSB ota
.ends channel

* ----------------------------------------------------------------------------
* Input capacitor array
* ----------------------------------------------------------------------------
* 100 unit cells, top plates on the summing node, bottom plates on the
* electrode. Each unit is its own instance so that it draws its own
* mismatch.
.subckt channel_cin SUM IN
XU00 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU01 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU02 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU03 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU04 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU05 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU06 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU07 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU08 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU09 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU10 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU11 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU12 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU13 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU14 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU15 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU16 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU17 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU18 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU19 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU20 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU21 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU22 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU23 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU24 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU25 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU26 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU27 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU28 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU29 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU30 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU31 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU32 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU33 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU34 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU35 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU36 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU37 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU38 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU39 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU40 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU41 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU42 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU43 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU44 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU45 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU46 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU47 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU48 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU49 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU50 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU51 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU52 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU53 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU54 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU55 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU56 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU57 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU58 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU59 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU60 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU61 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU62 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU63 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU64 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU65 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU66 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU67 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU68 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU69 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU70 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU71 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU72 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU73 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU74 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU75 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU76 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU77 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU78 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU79 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU80 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU81 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU82 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU83 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU84 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU85 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU86 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU87 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU88 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU89 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU90 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU91 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU92 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU93 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU94 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU95 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU96 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU97 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU98 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XU99 SUM IN sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends channel_cin
