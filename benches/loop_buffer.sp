* selkie-probe output buffer: loop gain into the lead
* ----------------------------------------------------------------------------
* loop_buffer.sp   phase margin of the output buffer
* ----------------------------------------------------------------------------

.param vdd=1.8 vref=0.6

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd      vdd     0        {vdd}
Ibias    ibias   0        1u
Ribias   ibias   0        100meg
Xbias    vdd 0 ibias vbp vbn bias

* ----------------------------------------------------------------------------
* Channel outputs and multiplexer
* ----------------------------------------------------------------------------
* Each channel's follower is modelled as 30 kOhm at VREF. Gate 0 is on.
Vch      chs     0        {vref}
Rch0     chs     ch0      30k
Rch1     chs     ch1      30k
Rch2     chs     ch2      30k
Rch3     chs     ch3      30k
Ren0     vdd     en0      1k
Renoff   enoff   0        1k
Xmux     vdd 0 ch0 ch1 ch2 ch3 en0 enoff enoff enoff muxout mux4

* ----------------------------------------------------------------------------
* Buffer with its loop opened
* ----------------------------------------------------------------------------
* outbuf ties its output to the inverting input inside the cell, so the
* probe is placed on its core, between the output with the lead and INN.
Xbuf     vdd 0 muxout feedback out vbp vbn outbuf_core

* Tian probe
Vprobe   out     feedback dc 0 ac 1
Iprobe   0       out      dc 0 ac 0

* lead
Clead    out     0        10p
Rlead    out     0        1meg

* ----------------------------------------------------------------------------
* Closed-loop copy
* ----------------------------------------------------------------------------
* The whole cell on its own source, gate and lead, driven only in the third
* run. Its loop gain is H/(1 - H) of its follower response, and it is echoed
* as a check on the probe.
Vcopy    copys   0        dc {vref} ac 0
Rcopy    copys   copyin   30k
Xcopymux vdd 0 copyin ch1 ch2 ch3 en0 enoff enoff enoff copymux mux4
Xcopy    vdd 0 copymux copyout vbp vbn outbuf
Ccopy    copyout 0        10p
Rcopyl   copyout 0        1meg

.control
set num_threads=1

* voltage, then current injection
ac dec 40 100 100meg
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 100 100meg

* return ratio
let v1 = ac1.v(out)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(out)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180/pi*cph(loop)

meas ac ugf_hz when loop_db=0 fall=1
meas ac phase_deg find loop_deg at=ugf_hz
let pm_deg = 180 + phase_deg
print ugf_hz
print pm_deg

* closed-loop check
alter @iprobe[acmag] = 0
alter @vcopy[acmag] = 1
ac dec 40 100 100meg
let follow = v(copyout)/v(copymux)
let closed_loop = follow/(1 - follow)
let closed_db = db(closed_loop)
let closed_deg = 180/pi*cph(closed_loop)
meas ac closed_ugf_hz when closed_db=0 fall=1
meas ac closed_phase_deg find closed_deg at=closed_ugf_hz
let closed_pm = 180 + closed_phase_deg
echo "closed-loop check: unity gain at $&closed_ugf_hz Hz, margin $&closed_pm deg"
.endc
.end
