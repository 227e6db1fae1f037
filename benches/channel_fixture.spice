* ----------------------------------------------------------------------------
* channel_fixture.spice   one channel driven as the chip drives it
* ----------------------------------------------------------------------------
* The deck sets vdd, vref and code, and the source Vsrc on node src.

.include benches/drive_fixture.spice

* electrode
.include benches/electrode_fixture.spice

* device under test
Xch   vdd 0 in out vref vtune vbp vbn channel
Xdac  vdd 0 vref tune0 tune1 tune2 tune3 tune4 vbp vtune tune_dac
Xbias vdd 0 ibias vbp vbn bias

* next stage
* The channel's mux4 input is switched on into the bus, which carries the
* buffer's input, so the output sees its heaviest load.
Xmux   vdd 0 out vref vref vref en0 enoff enoff enoff bus mux4
Ren0   vdd   en0   1k
Renoff enoff 0     1k
Cbus   bus   0     0.2p
