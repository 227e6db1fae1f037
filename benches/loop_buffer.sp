* selkie-probe output buffer: loop gain into the lead
* ----------------------------------------------------------------------------
* loop_buffer.sp   phase margin of the output buffer
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6

* Code 8 keeps every channel's output DC in range at every corner.
.param code=8

.include benches/drive_fixture.spice
.include cells/channel_wells.spice

* ----------------------------------------------------------------------------
* Channels, tune and bias
* ----------------------------------------------------------------------------
* The multiplexer is driven by four channels at their own operating point,
* so each input sees a channel's follower and its wiring. Gate 0 is on.
Vsrc     src     0        dc 0 ac 0
Rel0     src     el0      10k
Rel1     src     el1      10k
Rel2     src     el2      10k
Rel3     src     el3      10k
Cel0     el0     in0      2n
Cel1     el1     in1      2n
Cel2     el2     in2      2n
Cel3     el3     in3      2n
Rll0     el0     in0      100meg
Rll1     el1     in1      100meg
Rll2     el2     in2      100meg
Rll3     el3     in3      100meg
Vfs      fs      0        0
Xch0     vdd 0 in0 ch0 vref vtune vbp vbn fs channel
Xch1     vdd 0 in1 ch1 vref vtune vbp vbn fs channel
Xch2     vdd 0 in2 ch2 vref vtune vbp vbn fs channel
Xch3     vdd 0 in3 ch3 vref vtune vbp vbn fs channel
Xwells0  vdd 0 ch0 vref channel_wells
Xwells1  vdd 0 ch1 vref channel_wells
Xwells2  vdd 0 ch2 vref channel_wells
Xwells3  vdd 0 ch3 vref channel_wells
Xdac     vdd 0 vref tune0 tune1 tune2 tune3 tune4 vbp vtune tune_dac
Xbias    vdd 0 ibias vbp vbn bias

Ren0     vdd     en0      1k
Renoff   enoff   0        1k
Xmux     vdd 0 ch0 ch1 ch2 ch3 en0 enoff enoff enoff muxout mux4

* ----------------------------------------------------------------------------
* Buffer with its loop opened at INN
* ----------------------------------------------------------------------------
Xbuf     vdd 0 muxout feedback out vbp vbn outbuf

* Tian probe
Vprobe   out     feedback dc 0 ac 1
Iprobe   0       out      dc 0 ac 0

* lead
Clead    out     0        10p
Rlead    out     0        1meg

* ----------------------------------------------------------------------------
* Closed-loop copy
* ----------------------------------------------------------------------------
* A second buffer on the same multiplexer output, tied as in the IP and
* driven through channel 0 in the third run only. Its loop gain is
* H/(1 - H) of its follower response, echoed as a check on the probe.
Xcopy    vdd 0 muxout copyout copyout vbp vbn outbuf
Ccopy    copyout 0        10p
Rcopyl   copyout 0        1meg

* operating point check on every channel
.control
set op_check_nodes = ( ch0 ch1 ch2 ch3
+ xch0.xota.second xch1.xota.second xch2.xota.second xch3.xota.second )
.endc
.include benches/op_check.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* voltage, then current injection
ac dec 40 100 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg

* return ratio, margin taken by the post script
let v1 = ac1.v(out)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
wrdata loop.data loop

* closed-loop check
alter @iprobe[acmag] = 0
alter @vsrc[acmag] = 1
ac dec 40 100 100meg
let follow = v(copyout)/v(muxout)
let closed_loop = follow/(1 - follow)
let closed_db = db(closed_loop)
let closed_deg = 180/pi*cph(closed_loop)
meas ac closed_ugf_hz when closed_db=0 fall=1
meas ac closed_phase_deg find closed_deg at=closed_ugf_hz
let closed_pm = 180 + closed_phase_deg
echo "closed-loop check: unity gain at $&closed_ugf_hz Hz, margin $&closed_pm deg"
.endc
.end
