* ----------------------------------------------------------------------------
* mux4.spice   four-way transmission-gate multiplexer
* ----------------------------------------------------------------------------
.subckt mux4 VDD VSS IN0 IN1 IN2 IN3 EN0 EN1 EN2 EN3 OUT
X0     VDD VSS IN0 EN0 OUT mux4_gate
X1     VDD VSS IN1 EN1 OUT mux4_gate
X2     VDD VSS IN2 EN2 OUT mux4_gate
X3     VDD VSS IN3 EN3 OUT mux4_gate
.ends mux4

* ----------------------------------------------------------------------------
* One gate with its own inverter
* ----------------------------------------------------------------------------
.subckt mux4_gate VDD VSS IN EN OUT

* transmission gate
* Low-threshold devices, because standard ones leave the gate nearly open
* around 0.85 V at 1.62 V and 0 C (200 kOhm). These stay under 12 kOhm over
* the 0.45 to 0.95 V that OUT reaches at 4 mVpp (11.4 kOhm at 0.85 V), and
* their small area keeps charge injection and the load on the channel
* output low.
XMN    OUT   EN    IN    VSS   sky130_fd_pr__nfet_01v8_lvt w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XMP    OUT   ENB   IN    VDD   sky130_fd_pr__pfet_01v8_lvt w=2    l=0.35 ad=0.58  as=0.58  pd=4.58  ps=4.58

* enable inverter
XIN    ENB   EN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.12  as=0.12  pd=1.42  ps=1.42
XIP    ENB   EN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.84 l=0.15 ad=0.24  as=0.24  pd=2.26  ps=2.26
.ends mux4_gate
