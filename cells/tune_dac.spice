* ----------------------------------------------------------------------------
* tune_dac.spice   replica-referenced VTUNE generator
* ----------------------------------------------------------------------------
.subckt tune_dac VDD VSS VREF TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 VBP VTUNE

* ----------------------------------------------------------------------------
* Replica
* ----------------------------------------------------------------------------
* Same size as one pseudo-resistor device, which the code-to-f_lc map
* relies on, so it never changes alone.
XMR   VTUNE  VTUNE source VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica feed, about 50 nA
* Twenty copies of the VBP diode in series act as one 4/80 device, so the
* 1/20 ratio holds at every inversion level and corner.
XMP1  feed1  VBP    VDD    VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP2  feed2  VBP    feed1  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP3  feed3  VBP    feed2  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP4  feed4  VBP    feed3  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP5  feed5  VBP    feed4  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP6  feed6  VBP    feed5  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP7  feed7  VBP    feed6  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP8  feed8  VBP    feed7  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP9  feed9  VBP    feed8  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP10 feed10 VBP    feed9  VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP11 feed11 VBP    feed10 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP12 feed12 VBP    feed11 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP13 feed13 VBP    feed12 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP14 feed14 VBP    feed13 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP15 feed15 VBP    feed14 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP16 feed16 VBP    feed15 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP17 feed17 VBP    feed16 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP18 feed18 VBP    feed17 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP19 feed19 VBP    feed18 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP20 VTUNE  VBP    feed19 VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Tap string
* ----------------------------------------------------------------------------
* 62 equal units, so tap k sits at (15 + k)/62 of VREF whatever the sheet
* resistance. The 9.68 mV step leaves room for the replica current, which
* loads the string and widens the lowest steps by up to 0.2 mV.
* below tap 0
XR1   bottom1  VSS      VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR2   bottom2  bottom1  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR3   bottom3  bottom2  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR4   bottom4  bottom3  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR5   bottom5  bottom4  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR6   bottom6  bottom5  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR7   bottom7  bottom6  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR8   bottom8  bottom7  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR9   bottom9  bottom8  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR10  bottom10 bottom9  VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR11  bottom11 bottom10 VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR12  bottom12 bottom11 VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR13  bottom13 bottom12 VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR14  bottom14 bottom13 VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR15  tap0     bottom14 VSS sky130_fd_pr__res_high_po w=0.69 l=16
* tap 0 to tap 31
XR16  tap1     tap0     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR17  tap2     tap1     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR18  tap3     tap2     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR19  tap4     tap3     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR20  tap5     tap4     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR21  tap6     tap5     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR22  tap7     tap6     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR23  tap8     tap7     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR24  tap9     tap8     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR25  tap10    tap9     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR26  tap11    tap10    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR27  tap12    tap11    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR28  tap13    tap12    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR29  tap14    tap13    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR30  tap15    tap14    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR31  tap16    tap15    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR32  tap17    tap16    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR33  tap18    tap17    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR34  tap19    tap18    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR35  tap20    tap19    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR36  tap21    tap20    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR37  tap22    tap21    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR38  tap23    tap22    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR39  tap24    tap23    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR40  tap25    tap24    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR41  tap26    tap25    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR42  tap27    tap26    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR43  tap28    tap27    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR44  tap29    tap28    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR45  tap30    tap29    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR46  tap31    tap30    VSS sky130_fd_pr__res_high_po w=0.69 l=16
* above tap 31
XR47  top1     tap31    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR48  top2     top1     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR49  top3     top2     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR50  top4     top3     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR51  top5     top4     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR52  top6     top5     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR53  top7     top6     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR54  top8     top7     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR55  top9     top8     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR56  top10    top9     VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR57  top11    top10    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR58  top12    top11    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR59  top13    top12    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR60  top14    top13    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR61  top15    top14    VSS sky130_fd_pr__res_high_po w=0.69 l=16
XR62  VREF     top15    VSS sky130_fd_pr__res_high_po w=0.69 l=16

* ----------------------------------------------------------------------------
* Bit complements
* ----------------------------------------------------------------------------
* Long channels keep the off current low: minimum-length inverters leak
* about 20 nA each at fast_hot, a fifth of the supply budget.
XIN0  TUNE0B TUNE0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP0  TUNE0B TUNE0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1  TUNE1B TUNE1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP1  TUNE1B TUNE1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN2  TUNE2B TUNE2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP2  TUNE2B TUNE2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN3  TUNE3B TUNE3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP3  TUNE3B TUNE3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN4  TUNE4B TUNE4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIP4  TUNE4B TUNE4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Fine trees, TUNE[2:0]
* ----------------------------------------------------------------------------
* Every tap is at most 0.45 V, so nfet switches see over 1.1 V of gate
* drive, and the five in the path add under 0.6 mV at 50 nA.
* group 0, taps 0 to 7
XF00A  pair00  TUNE0B tap0    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00B  pair00  TUNE0  tap1    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01A  pair01  TUNE0B tap2    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01B  pair01  TUNE0  tap3    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02A  pair02  TUNE0B tap4    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF02B  pair02  TUNE0  tap5    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03A  pair03  TUNE0B tap6    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF03B  pair03  TUNE0  tap7    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00C  quad00  TUNE1B pair00  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF00D  quad00  TUNE1  pair01  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01C  quad01  TUNE1B pair02  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF01D  quad01  TUNE1  pair03  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF0E   group0  TUNE2B quad00  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF0F   group0  TUNE2  quad01  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group 1, taps 8 to 15
XF10A  pair10  TUNE0B tap8    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10B  pair10  TUNE0  tap9    VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11A  pair11  TUNE0B tap10   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11B  pair11  TUNE0  tap11   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF12A  pair12  TUNE0B tap12   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF12B  pair12  TUNE0  tap13   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF13A  pair13  TUNE0B tap14   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF13B  pair13  TUNE0  tap15   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10C  quad10  TUNE1B pair10  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF10D  quad10  TUNE1  pair11  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11C  quad11  TUNE1B pair12  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF11D  quad11  TUNE1  pair13  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1E   group1  TUNE2B quad10  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF1F   group1  TUNE2  quad11  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group 2, taps 16 to 23
XF20A  pair20  TUNE0B tap16   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF20B  pair20  TUNE0  tap17   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF21A  pair21  TUNE0B tap18   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF21B  pair21  TUNE0  tap19   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF22A  pair22  TUNE0B tap20   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF22B  pair22  TUNE0  tap21   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF23A  pair23  TUNE0B tap22   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF23B  pair23  TUNE0  tap23   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF20C  quad20  TUNE1B pair20  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF20D  quad20  TUNE1  pair21  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF21C  quad21  TUNE1B pair22  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF21D  quad21  TUNE1  pair23  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2E   group2  TUNE2B quad20  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF2F   group2  TUNE2  quad21  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* group 3, taps 24 to 31
XF30A  pair30  TUNE0B tap24   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF30B  pair30  TUNE0  tap25   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF31A  pair31  TUNE0B tap26   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF31B  pair31  TUNE0  tap27   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF32A  pair32  TUNE0B tap28   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF32B  pair32  TUNE0  tap29   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF33A  pair33  TUNE0B tap30   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF33B  pair33  TUNE0  tap31   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF30C  quad30  TUNE1B pair30  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF30D  quad30  TUNE1  pair31  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF31C  quad31  TUNE1B pair32  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF31D  quad31  TUNE1  pair33  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3E   group3  TUNE2B quad30  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XF3F   group3  TUNE2  quad31  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Coarse tree, TUNE[4:3]
* ----------------------------------------------------------------------------
XC0A   half0   TUNE3B group0  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC0B   half0   TUNE3  group1  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1A   half1   TUNE3B group2  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC1B   half1   TUNE3  group3  VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2A   source  TUNE4B half0   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XC2B   source  TUNE4  half1   VSS sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends tune_dac
