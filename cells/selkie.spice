* ----------------------------------------------------------------------------
* selkie.spice   top level of the four-channel front end
* ----------------------------------------------------------------------------
.subckt selkie VDD VSS VREF IBIAS IN0 IN1 IN2 IN3
+ TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 EN0 EN1 EN2 EN3 FS OUT

* channels
XCH0 VDD VSS IN0 CH0 VREF VTUNE VBP VBN FS channel
XCH1 VDD VSS IN1 CH1 VREF VTUNE VBP VBN FS channel
XCH2 VDD VSS IN2 CH2 VREF VTUNE VBP VBN FS channel
XCH3 VDD VSS IN3 CH3 VREF VTUNE VBP VBN FS channel

* shared tune and bias
XDAC  VDD VSS VREF TUNE0 TUNE1 TUNE2 TUNE3 TUNE4 VBP VTUNE tune_dac
XBIAS VDD VSS IBIAS VBP VBN bias

* multiplexer and lead buffer
XMUX VDD VSS CH0 CH1 CH2 CH3 EN0 EN1 EN2 EN3 MUXOUT mux4
XBUF VDD VSS MUXOUT OUT OUT VBP VBN outbuf

* estimated wire loads
* The channel outputs and VTUNE run across the array to the mux and the
* generator, about 200 um each.
Cw1 CH0    VSS 25f
Cw2 CH1    VSS 25f
Cw3 CH2    VSS 25f
Cw4 CH3    VSS 25f
Cw5 VTUNE  VSS 40f
Cw6 VBP    VSS 40f
Cw7 VBN    VSS 40f
Cw8 MUXOUT VSS 20f
.ends selkie
